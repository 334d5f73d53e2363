import subprocess
from pathlib import Path

import pytest
from deck_text import control_lines

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ilfd_core.sp"
PERIOD = 1 / 720e6
EDGE = 50e-12
START = 0.2e-9
RAIL = 1.6


def deck_lines(first, last):
    return control_lines(DECK, first, last)


def run_deck(folder, name, lines):
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n")
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=120)


def ring_source(name, skew_deg=0.0, duty_pct=50.0, period=PERIOD, order=0):
    delay = START + order * period / 4 + skew_deg / 360 * period
    width = duty_pct / 100 * period - EDGE
    return f"V{name} {name} 0 PULSE(0 {RAIL} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {width:.6e} {period:.6e})"


def run_measurement(tmp_path, sources):
    """The bench's lock, spacing and duty code on ideal ring waves; returns (exit code, printed figures)."""
    deck = [
        "ilfd_core measurement on ideal ring waves",
        "Vdd vdd 0 1.8",
        f"Vrail vddc 0 {RAIL}",
        "Vinjp injp 0 sin(0.6 0 1.44g 0 0 0)",
        "Vinjn injn 0 sin(0.6 0 1.44g 0 0 180)",
        "Rinjp injp in_p 180",
        "Rinjn injn in_n 180",
        "Cinp in_p 0 100f",
        "Cinn in_n 0 100f",
        *sources,
        *[f"R{name} {name} 0 1meg" for name in ("q0", "q90", "q180", "q270")],
        ".control",
        "set num_threads=1",
        "save v(vddc) v(in_p) v(q0) v(q90) v(q180) v(q270)",
        *deck_lines("setplot const", "op"),
        "let common = 0.6",
        "let amp = 0.5",
        *deck_lines("* INJECTED RUN", ".endc"),
        ".endc",
        ".end",
    ]
    done = run_deck(tmp_path, "measure", deck)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value.split()[0])
            except (ValueError, IndexError):
                pass
    return done.returncode, figures, done.stdout


def ring(skews=None, duties=None, period=PERIOD, orders=(0, 1, 2, 3)):
    skews = skews or {}
    duties = duties or {}
    return [ring_source(name, skews.get(name, 0.0), duties.get(name, 50.0), period, order)
            for name, order in zip(("q0", "q90", "q180", "q270"), orders)]


def test_even_ring_reads_no_error(tmp_path):
    code, figures, _ = run_measurement(tmp_path, ring())
    assert code == 0
    assert figures["locked"] == 1
    assert figures["settle_cycles"] == 30
    assert figures["quad_error_deg"] < 0.01
    assert figures["duty_error_pct"] < 0.01


def test_skewed_phase_reads_its_skew(tmp_path):
    code, figures, _ = run_measurement(tmp_path, ring(skews={"q90": 1.5}))
    assert code == 0
    assert figures["quad_error_deg"] == pytest.approx(1.5, abs=0.02)


@pytest.mark.parametrize("skews", [{"q90": 2.5, "q270": -1.0}, {"q90": 1.0, "q270": -2.5}])
def test_worst_spacing_in_either_place(tmp_path, skews):
    code, figures, _ = run_measurement(tmp_path, ring(skews=skews))
    assert code == 0
    assert figures["quad_error_deg"] == pytest.approx(2.5, abs=0.02)


@pytest.mark.parametrize("duties", [{"q0": 51.0, "q270": 47.0}, {"q0": 47.0, "q270": 51.0}])
def test_worst_duty_in_either_output(tmp_path, duties):
    code, figures, _ = run_measurement(tmp_path, ring(duties=duties))
    assert code == 0
    assert figures["duty_error_pct"] == pytest.approx(3.0, abs=0.02)
    assert figures["quad_error_deg"] < 0.01


def test_reversed_ring_reads_half_a_cycle(tmp_path):
    code, figures, _ = run_measurement(tmp_path, ring(orders=(0, 3, 2, 1)))
    assert code == 0
    assert figures["quad_error_deg"] == pytest.approx(180.0, abs=0.1)


def test_ring_off_the_input_reads_unlocked(tmp_path):
    code, figures, text = run_measurement(tmp_path, ring(period=1 / 700e6))
    assert code == 0
    assert figures["locked"] == 0
    assert figures["settle_cycles"] == 90
    assert "did not lock" in text


def test_slow_swapped_ring_reads_its_spacing(tmp_path):
    code, figures, text = run_measurement(tmp_path, ring(period=1 / 600e6, orders=(0, 3, 2, 1)))
    assert code == 0
    assert figures["locked"] == 0
    assert figures["quad_error_deg"] == pytest.approx(180.0, abs=0.1)
    assert "over 17 cycles" in text


def test_missing_edges_fail(tmp_path):
    sources = ring()
    sources[1] = "Vq90 q90 0 0.2"
    code, figures, text = run_measurement(tmp_path, sources)
    assert code != 0
    assert "quad_error_deg" not in figures
    assert "too few ring edges" in text


def run_trim_search(tmp_path, frequency_mhz):
    """The bench's trim search on a ring whose frequency in MHz is a formula of `code`; returns the printed figures."""
    code = "(v(tsrc0) + 2*v(tsrc1) + 4*v(tsrc2) + 8*v(tsrc3))/1.8"
    frequency = frequency_mhz.replace("code", code)
    deck = [
        "ilfd_core trim search on a formula ring",
        "Vdd vdd 0 1.8",
        *[f"Vt{bit} tsrc{bit} 0 0" for bit in range(4)],
        *[f"Rt{bit} tsrc{bit} 0 1k" for bit in range(4)],
        f"Bq0 q0 0 V = 0.8 + 0.8*sin(2*pi*1e6*({frequency})*time)",
        f"Bq180 q180 0 V = 0.8 - 0.8*sin(2*pi*1e6*({frequency})*time)",
        "Rq0 q0 0 1meg",
        "Rq180 q180 0 1meg",
        ".control",
        "set num_threads=1",
        "save v(vdd) v(q0) v(q180)",
        *deck_lines("setplot const", "op"),
        "op",
        "let vhi = v(vdd)",
        *deck_lines("* FREE-RUNNING RING", "* SOURCE SCALE"),
        ".endc",
        ".end",
    ]
    done = run_deck(tmp_path, "trim", deck)
    assert done.returncode == 0, done.stdout
    lines = [line.partition("=") for line in done.stdout.splitlines()]
    return {name.strip(): float(value) for name, equals, value in lines
            if equals and name.strip().startswith(("ring_mhz_c", "trim_code"))}


def test_trim_search_finds_the_nearest_code(tmp_path):
    figures = run_trim_search(tmp_path, "400 + 30*code")
    assert figures["trim_code"] == 11
    assert sorted(name for name in figures if name.startswith("ring_mhz_c")) == [
        "ring_mhz_c10", "ring_mhz_c11", "ring_mhz_c12", "ring_mhz_c8"]
    assert figures["ring_mhz_c8"] == pytest.approx(640, rel=2e-3)
    assert figures["ring_mhz_c11"] == pytest.approx(730, rel=2e-3)


def test_trim_search_takes_the_lower_code_when_nearer(tmp_path):
    figures = run_trim_search(tmp_path, "410 + 30*code")
    assert figures["trim_code"] == 10


def test_slow_ring_ends_on_the_top_code(tmp_path):
    figures = run_trim_search(tmp_path, "300 + 20*code")
    assert figures["trim_code"] == 15
    assert len([name for name in figures if name.startswith("ring_mhz_c")]) == 4


def test_trim_search_takes_the_code_above_when_nearer(tmp_path):
    figures = run_trim_search(tmp_path, "430 + 30*code")
    assert figures["trim_code"] == 10
    assert figures["ring_mhz_c9"] == pytest.approx(700, rel=2e-3)
