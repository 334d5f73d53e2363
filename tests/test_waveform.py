import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sampling_clock.waveform import (
    MeasurementError, crossings, duty, duty_error_pct, edge_offsets, quadrature, read_table, window_drift)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8
PERIOD = 1 / 720e6
EDGE = 30e-12
STEP = 1.7e-12     # not a divisor of the period, so edges fall between samples
START = 0.2 * PERIOD
CYCLES = 8


# SYNTHETIC CLOCKS

def record(cycles=CYCLES, period=PERIOD, step=STEP):
    return np.arange(0.0, (cycles + 0.5) * period, step)


def square(time, phase_deg=0.0, duty_pct=50.0, period=PERIOD, shift=None, skip=(), swing=VDD):
    count = int(time[-1] / period) + 4
    cycle = np.arange(-2, count)
    rises = START + (cycle + phase_deg / 360.0) * period
    for index, seconds in (shift or {}).items():
        rises[cycle == index] += seconds
    keep = ~np.isin(cycle, skip)
    rises = rises[keep]
    falls = rises + duty_pct / 100.0 * period

    knots = np.concatenate([rises - EDGE / 2, rises + EDGE / 2, falls - EDGE / 2, falls + EDGE / 2])
    levels = np.concatenate([np.zeros_like(rises), np.ones_like(rises), np.ones_like(falls), np.zeros_like(falls)])
    order = np.argsort(knots)
    return swing * np.interp(time, knots[order], levels[order])


def sine(time, phase_deg=0.0, period=PERIOD):
    return VDD / 2 * (1 + np.sin(2 * np.pi * ((time - START) / period - phase_deg / 360.0)))


def four(time, phases=(0.0, 90.0, 180.0, 270.0), **options):
    return {name: square(time, phase, **options) for name, phase in zip(("clk0", "clk90", "clk180", "clk270"), phases)}


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    for row in np.column_stack([time] + list(columns.values())):
        lines.append(" " + "".join(f"{value:.8e}  " for value in row))
    path.write_text("\n".join(lines) + "\n")


# TABLE INPUT

def test_read_table_real_wrdata():
    time, columns = read_table(CASES / "wrdata_small.txt", ["v(a)", "V(B)"])
    assert len(time) == 301
    assert set(columns) == {"v(a)", "V(B)"}
    assert np.allclose(np.diff(time), 10e-12)

    # PULSE sources of wrdata_small.sp, 20 ps edges
    rises = crossings(time, columns["v(a)"], 0.9, "rise")
    assert rises == pytest.approx(10e-12 + 1.3889e-9 * np.arange(3), abs=0.1e-12)
    assert crossings(time, columns["V(B)"], 0.9, "rise")[0] == pytest.approx(357.2e-12, abs=0.1e-12)
    assert crossings(time, columns["v(a)"], 0.9, "fall")[0] == pytest.approx(704.4e-12, abs=0.1e-12)


def corrupt(tmp_path, edit):
    lines = (CASES / "wrdata_small.txt").read_text().splitlines(keepends=True)
    path = tmp_path / "table.txt"
    path.write_text("".join(edit(lines)))
    return path


def swap_rows(lines):
    lines[50], lines[51] = lines[51], lines[50]
    return lines


def set_field(row, column, text):
    def edit(lines):
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " " + "  ".join(fields) + " \n"
        return lines
    return edit


BROKEN = {
    "header only": (lambda lines: lines[:1], "header only"),
    "too few rows": (lambda lines: lines[:5], "4 data rows"),
    "no header": (lambda lines: lines[1:], "set wr_vecnames"),
    "not single scale": (lambda lines: [" time v(a) time v(b)\n"] + lines[1:], "set wr_singlescale"),
    "ragged row": (set_field(30, 2, ""), "2 fields where the header has 3"),
    "nan": (set_field(30, 1, "nan"), "v(a) is nan"),
    "time goes back": (swap_rows, "does not increase"),
    "empty": (lambda lines: [], "empty"),
}


@pytest.mark.parametrize("case", BROKEN)
def test_read_table_rejects_broken_table(tmp_path, case):
    edit, message = BROKEN[case]
    with pytest.raises(MeasurementError, match=re.escape(message)):
        read_table(corrupt(tmp_path, edit), ["v(a)", "v(b)"])


def test_read_table_drops_a_repeated_time(tmp_path):
    clean_time, clean = read_table(corrupt(tmp_path, lambda lines: lines), ["v(a)", "v(b)"])
    repeated = corrupt(tmp_path, lambda lines: lines[:40] + [set_field(0, 2, "0.5")(lines[39:40])[0]] + lines[40:])
    time, columns = read_table(repeated, ["v(a)", "v(b)"])
    assert np.array_equal(time, clean_time)
    assert np.array_equal(columns["v(b)"], clean["v(b)"])


def test_read_table_rejects_cut_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError, match="cut short"):
        read_table(CASES / "wrdata_cut.txt", ["v(a)", "v(b)"])
    with pytest.raises(MeasurementError, match=r"wrdata_garbled.txt:25: '1.8V' is not a number"):
        read_table(CASES / "wrdata_garbled.txt", ["v(a)", "v(b)"])
    with pytest.raises(MeasurementError, match=r"no column v\(c\)"):
        read_table(CASES / "wrdata_small.txt", ["v(a)", "v(c)"])
    with pytest.raises(MeasurementError, match="file not found"):
        read_table(tmp_path / "absent.txt", ["v(a)"])


# CROSSINGS

def test_crossings_interpolate_both_edges():
    time = record()
    wave = square(time, phase_deg=36.0, duty_pct=47.5)
    first = START + 0.1 * PERIOD
    rises = crossings(time, wave, VDD / 2, "rise")
    falls = crossings(time, wave, VDD / 2, "fall")
    assert rises[:3] == pytest.approx(first + PERIOD * np.arange(3), abs=1e-16)
    assert falls[:3] == pytest.approx(first + 0.475 * PERIOD + PERIOD * np.arange(3), abs=1e-16)
    with pytest.raises(ValueError):
        crossings(time, wave, VDD / 2, "up")


# QUADRATURE

def test_quadrature_ideal():
    result = quadrature(record(), four(record()), VDD / 2)
    assert result.error_deg < 1e-6
    assert all(spacing == pytest.approx(90.0, abs=1e-6) for spacing in result.spacing_deg.values())
    assert result.period == pytest.approx(PERIOD, rel=1e-9)
    assert result.cycles == CYCLES


def test_quadrature_recovers_known_displacement():
    result = quadrature(record(), four(record(), phases=(0.0, 92.0, 180.0, 270.0)), VDD / 2)
    assert result.spacing_deg["clk0-clk90"] == pytest.approx(92.0, abs=0.05)
    assert result.spacing_deg["clk90-clk180"] == pytest.approx(88.0, abs=0.05)
    assert result.spacing_deg["clk180-clk270"] == pytest.approx(90.0, abs=0.05)
    assert result.error_deg == pytest.approx(2.0, abs=0.05)


def test_quadrature_on_sine_waves():
    time = record(step=PERIOD / 200)
    waves = {name: sine(time, phase) for name, phase in
             zip(("clk0", "clk90", "clk180", "clk270"), (0.0, 91.5, 180.0, 270.0))}
    result = quadrature(time, waves, VDD / 2)
    assert result.spacing_deg["clk0-clk90"] == pytest.approx(91.5, abs=0.05)
    assert result.error_deg == pytest.approx(1.5, abs=0.05)


def test_quadrature_takes_period_from_clk0():
    # quarter-period delays of a 720 MHz clock on 360 MHz and 1.44 GHz clocks
    delays = (0.0, 90.0, 180.0, 270.0)
    slow = record(period=2 * PERIOD)
    result = quadrature(slow, four(slow, phases=[delay / 2 for delay in delays], period=2 * PERIOD), VDD / 2)
    assert result.spacing_deg["clk0-clk90"] == pytest.approx(45.0, abs=0.05)
    assert result.error_deg == pytest.approx(135.0, abs=0.05)

    fast = record(cycles=2 * CYCLES, period=PERIOD / 2)
    result = quadrature(fast, four(fast, phases=[delay * 2 for delay in delays], period=PERIOD / 2), VDD / 2)
    assert result.spacing_deg["clk0-clk90"] == pytest.approx(180.0, abs=0.05)
    assert result.error_deg == pytest.approx(90.0, abs=0.05)


def test_quadrature_rejects_output_at_other_rate():
    time = record()
    waves = four(time)
    waves["clk90"] = square(time, 90.0, period=PERIOD / 2)
    with pytest.raises(MeasurementError, match="clk90 does not rise exactly once per clk0 cycle"):
        quadrature(time, waves, VDD / 2)

    waves = four(time)
    waves["clk0"] = square(time, 0.0, period=2 * PERIOD)
    with pytest.raises(MeasurementError, match="exactly once per clk0 cycle"):
        quadrature(time, waves, VDD / 2)


def test_quadrature_swapped_iq():
    result = quadrature(record(), four(record(), phases=(0.0, 270.0, 180.0, 90.0)), VDD / 2)
    assert all(spacing == pytest.approx(270.0, abs=0.05) for spacing in result.spacing_deg.values())
    assert result.error_deg == pytest.approx(180.0, abs=0.05)


def test_quadrature_inverted_output():
    time = record()
    waves = four(time)
    waves["clk180"] = VDD - waves["clk180"]
    result = quadrature(time, waves, VDD / 2)
    assert result.phase_deg["clk180"] == pytest.approx(0.0, abs=0.05)
    assert result.spacing_deg["clk90-clk180"] == pytest.approx(270.0, abs=0.05)
    assert result.error_deg == pytest.approx(180.0, abs=0.05)


def test_quadrature_ignores_falling_edges():
    # clk90 at 45 % duty moves its falling edges by 18 degrees and leaves the rising ones
    time = record()
    waves = four(time)
    waves["clk90"] = square(time, 90.0, duty_pct=45.0)
    assert quadrature(time, waves, VDD / 2).error_deg < 1e-6


@pytest.mark.parametrize("phases", [(0.0, 93.0, 180.0, 271.0), (0.0, 91.0, 180.0, 273.0)])
def test_quadrature_worst_pair_first_or_last(phases):
    result = quadrature(record(), four(record(), phases=phases), VDD / 2)
    assert result.error_deg == pytest.approx(3.0, abs=0.05)
    assert sorted(result.spacing_deg.values()) == pytest.approx(
        sorted([phases[1], 180.0 - phases[1], phases[3] - 180.0, 360.0 - phases[3]]), abs=0.05)


@pytest.mark.parametrize("cycle", [0, CYCLES - 1])
def test_quadrature_worst_cycle_first_or_last(cycle):
    time = record()
    waves = four(time)
    waves["clk90"] = square(time, 90.0, shift={cycle: 4.0 / 360.0 * PERIOD})
    result = quadrature(time, waves, VDD / 2)
    assert result.error_deg == pytest.approx(4.0, abs=0.05)
    assert result.spacing_deg["clk0-clk90"] == pytest.approx(90.0 + 4.0 / CYCLES, abs=0.05)


def test_quadrature_rejects_short_or_broken_records():
    short = record(cycles=2)
    with pytest.raises(MeasurementError, match="2 whole cycles, at least 3"):
        quadrature(short, four(short), VDD / 2)

    time = record()
    waves = four(time)
    waves["clk180"] = np.zeros_like(time)
    with pytest.raises(MeasurementError, match="clk180 never rises"):
        quadrature(time, waves, VDD / 2)

    waves = four(time)
    waves["clk270"] = square(time, 270.0, skip=[4])
    with pytest.raises(MeasurementError, match="clk270 does not rise exactly once"):
        quadrature(time, waves, VDD / 2)

    waves = four(time)
    waves["clk270"] = square(time, 270.0, skip=range(4, CYCLES + 2))
    with pytest.raises(MeasurementError, match="clk270 rises in clk0 cycles"):
        quadrature(time, waves, VDD / 2)

    waves = four(time)
    del waves["clk270"]
    with pytest.raises(MeasurementError, match="no waveform for clk270"):
        quadrature(time, waves, VDD / 2)


# DUTY CYCLE

def test_duty_known_values():
    time = record()
    assert duty(time, square(time, duty_pct=47.5), VDD / 2) == pytest.approx(47.5, abs=0.05)
    assert duty(time, VDD - square(time, duty_pct=47.5), VDD / 2) == pytest.approx(52.5, abs=0.05)

    # a sine cut above its middle, at sin(x) = 0.2, is high for (pi - 2 asin 0.2) of 2 pi
    fine = record(step=PERIOD / 200)
    expected = 100.0 * (0.5 - np.arcsin(0.2) / np.pi)
    assert duty(fine, sine(fine), VDD / 2 * 1.2) == pytest.approx(expected, abs=0.05)


def test_duty_takes_period_from_wave():
    slow = record(period=2 * PERIOD)
    assert duty(slow, square(slow, duty_pct=25.0, period=2 * PERIOD), VDD / 2) == pytest.approx(25.0, abs=0.05)


@pytest.mark.parametrize("worst", ["first", "last"])
def test_duty_error_worst_output_first_or_last(worst):
    time = record()
    duties = [47.0, 49.5, 50.5, 51.0] if worst == "first" else [49.0, 49.5, 50.5, 53.0]
    waves = {f"out{index}": square(time, duty_pct=value) for index, value in enumerate(duties)}
    assert duty_error_pct(time, waves, VDD / 2) == pytest.approx(3.0, abs=0.05)


def test_duty_rejects_an_extra_pair_of_crossings():
    time = record()
    clean = square(time, duty_pct=50.0)
    glitch = (time > START + 3.2 * PERIOD) & (time < START + 3.3 * PERIOD)
    with pytest.raises(MeasurementError, match="extra or missing"):
        duty(time, np.where(glitch, 0.0, clean), VDD / 2)
    with pytest.raises(MeasurementError, match="extra or missing"):
        duty(time, square(time, duty_pct=50.0, skip=(4,)), VDD / 2)
    assert duty(time, clean, VDD / 2) == pytest.approx(50.0, abs=0.05)


def test_duty_rejects_short_or_flat_records():
    short = record(cycles=2)
    with pytest.raises(MeasurementError, match="2 whole cycles"):
        duty(short, square(short), VDD / 2)
    with pytest.raises(MeasurementError, match="never rises"):
        duty_error_pct(record(), {"clk0": np.full_like(record(), VDD)}, VDD / 2)


# REFERENCE TO FEEDBACK

REF_PERIOD = 1 / 45e6


def reference_record():
    return np.arange(0.0, 12.3 * REF_PERIOD, 5e-12)


@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_edge_offsets_sign(shift):
    time = reference_record()
    ref = square(time, period=REF_PERIOD)
    fb = square(time, 360.0 * shift / REF_PERIOD, period=REF_PERIOD, swing=1.5)
    offsets = edge_offsets(time, ref, fb, VDD / 2, fb_level=0.75)
    assert len(offsets) == 11
    assert offsets == pytest.approx(np.full(11, shift), abs=0.01e-12)


def test_edge_offsets_rejects_missing_or_extra_edges():
    time = reference_record()
    ref = square(time, period=REF_PERIOD)
    with pytest.raises(MeasurementError, match="fb rises 0 times"):
        edge_offsets(time, ref, square(time, 1.0, period=REF_PERIOD, skip=[5]), VDD / 2)
    with pytest.raises(MeasurementError, match="fb rises 2 times"):
        edge_offsets(time, ref, square(time, 1.0, period=REF_PERIOD / 2), VDD / 2)
    with pytest.raises(MeasurementError, match="fb never rises"):
        edge_offsets(time, ref, np.zeros_like(time), VDD / 2)


@pytest.mark.parametrize("slope", [2e-12, -2e-12])
def test_window_drift_sign_and_size(slope):
    offsets = 40e-12 + slope * np.arange(30)
    assert window_drift(offsets, 10) == pytest.approx(10 * slope, rel=1e-9)


def test_window_drift_reads_only_the_last_two_windows():
    offsets = np.concatenate([np.full(10, 900e-12), np.full(10, 5e-12), np.full(10, 8e-12)])
    assert window_drift(offsets, 10) == pytest.approx(3e-12, rel=1e-9)
    assert window_drift(offsets[-20:], 10) == pytest.approx(3e-12, rel=1e-9)


def test_window_drift_rejects_short_or_broken_input():
    with pytest.raises(MeasurementError, match="two windows need 20"):
        window_drift(np.zeros(19), 10)
    with pytest.raises(MeasurementError, match="not a number"):
        window_drift(np.append(np.zeros(19), np.nan), 10)
    with pytest.raises(MeasurementError, match="a window of 0"):
        window_drift(np.zeros(20), 0)


# POST SCRIPT

def run_post(folder, vdd="1.8"):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "benches/ilfd_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def wave_columns(time, **options):
    return {f"v({name})": wave for name, wave in four(time, **options).items()}


def test_post_prints_figures(tmp_path):
    time = record()
    columns = wave_columns(time, phases=(0.0, 92.0, 180.0, 270.0))
    columns["v(clk180)"] = square(time, 180.0, duty_pct=47.5)
    write_wrdata(tmp_path / "ilfd_wave.txt", time, columns)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"quad_error_deg": 2.0, "duty_error_pct": 2.5}, abs=0.05)


def test_post_gives_spacing_but_no_duty_for_an_irregular_output(tmp_path):
    time = record()
    columns = wave_columns(time)
    columns["v(clk180)"] = square(time, 180.0, shift={4: -0.25 * PERIOD})
    write_wrdata(tmp_path / "ilfd_wave.txt", time, columns)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "no duty figure" in result.stderr
    found = figures(result.stdout)
    assert set(found) == {"quad_error_deg"}
    assert found["quad_error_deg"] > 3


def test_post_threshold_follows_vdd(tmp_path):
    # a fixed 0.9 V threshold on this 1.2 V swing would take 15 ps off every high time (1.1 %)
    time = record()
    columns = {name: wave * 1.2 / VDD for name, wave in wave_columns(time).items()}
    write_wrdata(tmp_path / "ilfd_wave.txt", time, columns)
    result = run_post(tmp_path, vdd="1.2")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["duty_error_pct"] < 0.05


def cut_mid_row(text):
    return text[: text.index("\n", len(text) // 2) - 7]


def garble(text):
    lines = text.splitlines(keepends=True)
    lines[100] = lines[100].replace("e", "x", 2)
    return "".join(lines)


def nan_row(text):
    lines = text.splitlines(keepends=True)
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " " + "  ".join(fields) + "\n"
    return "".join(lines)


POST_BROKEN = {
    "cut mid-row": (cut_mid_row, "cut short"),
    "header only": (lambda text: text.splitlines(keepends=True)[0], "header only"),
    "garbled": (garble, "is not a number"),
    "nan": (nan_row, "is nan"),
}


@pytest.mark.parametrize("case", POST_BROKEN)
def test_post_fails_on_broken_table(tmp_path, case):
    edit, message = POST_BROKEN[case]
    time = record()
    write_wrdata(tmp_path / "ilfd_wave.txt", time, wave_columns(time))
    path = tmp_path / "ilfd_wave.txt"
    path.write_text(edit(path.read_text()))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}


def test_post_fails_on_short_or_incomplete_records(tmp_path):
    short = record(cycles=2)
    write_wrdata(tmp_path / "ilfd_wave.txt", short, wave_columns(short))
    result = run_post(tmp_path)
    assert result.returncode != 0 and "whole cycles" in result.stderr

    time = record()
    columns = wave_columns(time)
    del columns["v(clk270)"]
    write_wrdata(tmp_path / "ilfd_wave.txt", time, columns)
    result = run_post(tmp_path)
    assert result.returncode != 0 and "no column v(clk270)" in result.stderr

    (tmp_path / "ilfd_wave.txt").unlink()
    result = run_post(tmp_path)
    assert result.returncode != 0 and "file not found" in result.stderr
    assert figures(result.stdout) == {}


@pytest.mark.parametrize("folder, vdd, message", [(None, "1.8", "SIGNOFF_DIR"), ("x", None, "SIGNOFF_VDD"),
                                                  ("x", "", "SIGNOFF_VDD"), ("x", "high", "not a number")])
def test_post_fails_without_environment(tmp_path, folder, vdd, message):
    result = run_post(tmp_path if folder else None, vdd)
    assert result.returncode != 0
    assert message in result.stderr
    assert figures(result.stdout) == {}
