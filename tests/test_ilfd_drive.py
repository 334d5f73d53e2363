import subprocess
from pathlib import Path

import pytest
from deck_text import control_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ilfd.sp"
OUTPUT_HZ = 720e6
RAIL = 1.8


def deck_lines(first, last):
    return control_lines(DECK, first, last)


def output_source(name, quarter, phase="0", offset="0"):
    """An ideal output at 720 MHz, `quarter` quarter cycles late, with a phase (radians) and a duty offset that
    may follow time."""
    shift = f"{quarter}*pi/2 + {phase}"
    return (f"B{name} {name} 0 V = {RAIL / 2} + {RAIL / 2}*tanh(8*(sin(2*pi*{OUTPUT_HZ}*time - {shift})"
            f" + {offset}))")


def run_drive(tmp_path, phase90="0", offset0="0"):
    """The bench's VCO drive and its settling rule on ideal waves; returns (exit code, printed figures, log)."""
    deck = [
        "ilfd drive settling on ideal waves",
        f"Vdd VDD 0 {RAIL}",
        "Vddv VDDV 0 0",
        "Ven en_src 0 0",
        "Vsample sample_flag 0 1",
        *[f"R{name} {name}_a {name}_b 1e12" for name in ("injp", "injn", "linkp", "linkn")],
        *[f"R{name}_load {name}_a 0 1meg" for name in ("injp", "injn", "linkp", "linkn")],
        "Bvco_p vco_p 0 V = 0.6 + 0.55*sin(2*pi*1.44e9*time)",
        "Bvco_n vco_n 0 V = 0.6 - 0.55*sin(2*pi*1.44e9*time)",
        output_source("clk0", 0, offset=offset0),
        output_source("clk90", 1, phase=phase90),
        output_source("clk180", 2),
        output_source("clk270", 3),
        output_source("q0", 0),
        output_source("q180", 2),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(VDD) v(sample_flag) v(vco_p) v(vco_n) v(q0) v(q180) v(clk0) v(clk90) v(clk180) v(clk270)",
        *deck_lines("setplot const", "op"),
        "op",
        "let vhi = v(vdd)",
        "let sample = v(sample_flag)",
        *deck_lines("* VCO DRIVE", "* LOCK SEARCH ON SINES"),
        ".endc",
        ".end",
    ]
    path = tmp_path / "drive.sp"
    path.write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return done.returncode, figures, done.stdout


def test_settled_outputs_take_the_first_window(tmp_path):
    code, figures, text = run_drive(tmp_path)
    assert code == 0, text
    assert figures["drive_start_ns"] == pytest.approx(32)
    assert figures["drive_spacing_drift_deg"] < 0.002
    assert figures["drive_duty_drift_pct"] < 0.002
    assert figures["vco_ghz"] == pytest.approx(1.44, rel=1e-4)
    assert figures["vco_locked"] == 1
    assert (tmp_path / "ilfd_wave.txt").exists()


def test_slow_spacing_takes_the_second_window(tmp_path):
    # 2 degrees decaying over 10 ns moves the halves of 32 to 56 ns by about 0.03 degrees and of 40 to 76 ns by 0.01
    code, figures, text = run_drive(tmp_path, phase90="2*pi/180*exp(-time/10e-9)")
    assert code == 0, text
    assert figures["drive_start_ns"] == pytest.approx(40)
    assert 0.005 < figures["drive_spacing_drift_deg"] < 0.02


def test_spacing_that_keeps_moving_gives_no_figures(tmp_path):
    code, figures, text = run_drive(tmp_path, phase90="0.01*pi/180*time/1e-9")
    assert code != 0
    assert "still drift" in text
    assert "vco_swing_v" not in figures
    assert not (tmp_path / "ilfd_wave.txt").exists()


def test_duty_that_keeps_moving_gives_no_figures(tmp_path):
    code, figures, text = run_drive(tmp_path, offset0="1e5*time")
    assert code != 0
    assert figures["drive_duty_drift_pct"] > 0.02
    assert "still drift" in text
