import subprocess

import numpy as np
import pytest

from sampling_clock import loop, ngspice, spur
from sampling_clock.loop import (
    PHASE_STEP, PUMP_DELAY, REF_PERIOD, RISE, SETTLE, START, LoopError, aligned_edge, check_redrawn)
from sampling_clock.ngspice import NgspiceError
from sampling_clock.waveform import MeasurementError

VDD = 1.8
FB_PERIOD = 22.0e-9
ALIGNED = START + 10e-9


def free_running(last=ALIGNED, count=10, period=FB_PERIOD):
    return last - period * np.arange(count)[::-1]


# LOG VALUES
def test_loop_values_read_the_last_one():
    text = "loop_on = 2.414444e-07\nfb_aligned          =  2.394444e-07\nloop_on = 2.500000e-07\n"
    assert ngspice.value(text, "loop_on") == pytest.approx(2.5e-7)
    assert ngspice.value(text, "fb_aligned") == pytest.approx(2.394444e-7)


def test_loop_values_read_a_meas_line_with_its_window():
    text = "supply_current      =  -7.782657e-03 from=  2.649097e-06 to=  2.871319e-06\n"
    assert ngspice.value(text, "supply_current") == pytest.approx(-7.782657e-3)


# START EDGES

def test_aligned_edge_is_the_last_one_before_the_pump():
    edges = np.append(free_running(), ALIGNED + FB_PERIOD)
    assert aligned_edge(edges, ALIGNED + PUMP_DELAY) == pytest.approx(ALIGNED)


def test_aligned_edge_needs_the_pump_two_ns_after_it():
    with pytest.raises(LoopError, match="not 2 ns"):
        aligned_edge(free_running(), ALIGNED + 3e-9)
    with pytest.raises(LoopError, match="not 2 ns"):
        aligned_edge(free_running(), ALIGNED + 1e-9)


def test_aligned_edge_needs_a_settled_period_in_both_orders():
    for jump in (0.5e-9, -0.5e-9):
        for where in (-1, -3):
            edges = free_running()
            edges[where:] += jump
            with pytest.raises(LoopError, match="still moves"):
                aligned_edge(edges, edges[-1] + PUMP_DELAY)


def test_aligned_edge_accepts_a_slow_period_drift():
    edges = free_running()
    edges -= 5e-12 * np.arange(len(edges))[::-1] ** 2
    assert aligned_edge(edges, edges[-1] + PUMP_DELAY) == pytest.approx(edges[-1])


def test_aligned_edge_needs_four_edges_in_the_second_half_of_the_start():
    edges = free_running(count=3)
    with pytest.raises(LoopError, match="3 feedback edges"):
        aligned_edge(edges, edges[-1] + PUMP_DELAY)
    with pytest.raises(LoopError, match="0 feedback edges"):
        aligned_edge([], START + PUMP_DELAY)


# REDRAWN SOURCES

def redrawn(aligned=ALIGNED):
    ref = aligned - PHASE_STEP + RISE / 2 + REF_PERIOD * np.arange(1, 20)
    return ref, np.array([aligned + PUMP_DELAY + RISE / 2]), aligned, aligned + PUMP_DELAY


def test_redrawn_sources_pass():
    check_redrawn(*redrawn())


def test_reference_must_lead_the_feedback():
    ref, enable, aligned, loop_on = redrawn()
    with pytest.raises(LoopError, match="first reference edge"):
        check_redrawn(ref + 2 * PHASE_STEP, enable, aligned, loop_on)
    with pytest.raises(LoopError, match="first reference edge"):
        check_redrawn(ref[1:], enable, aligned, loop_on)


def test_reference_must_be_idle_before_the_pump():
    ref, enable, aligned, loop_on = redrawn()
    with pytest.raises(LoopError, match="before loop_en"):
        check_redrawn(np.insert(ref, 0, aligned - PHASE_STEP), enable, aligned, loop_on)
    with pytest.raises(LoopError, match="never rises"):
        check_redrawn([], enable, aligned, loop_on)


def test_loop_en_must_rise_once_after_the_aligned_edge():
    ref, enable, aligned, loop_on = redrawn()
    with pytest.raises(LoopError, match="loop_en"):
        check_redrawn(ref, [], aligned, loop_on)
    with pytest.raises(LoopError, match="loop_en"):
        check_redrawn(ref, np.append(enable, enable + 1e-9), aligned, loop_on)
    with pytest.raises(LoopError, match="loop_en"):
        check_redrawn(ref, enable - 1e-9, aligned, loop_on)


# DECK

def test_reference_shape_covers_the_run():
    points = loop.reference_points(VDD)
    times = np.array([time for time, _, _ in points[2:]])
    assert np.all(np.diff(times) > 0)
    assert times[0] == pytest.approx(REF_PERIOD - PHASE_STEP)
    assert times[-1] > PUMP_DELAY + SETTLE
    levels = [level for _, level, _ in points[2:6]]
    assert levels == [0.0, VDD, VDD, 0.0]
    assert not points[0][2] and not points[1][2]


def test_every_meas_is_checked():
    text = loop.deck("* header", "* cells", VDD, "tt", loop.PRESETS["tt"], "loop.txt")
    lines = text.splitlines()
    control = lines[lines.index(".control"):]
    assert "set num_threads=1" in control
    control = [line.strip() for line in control]
    measured = [line.split()[2] for line in control if line.startswith("meas ")]
    ripple = [f"ripple_{window}_{part}" for window in ("before", "last")
              for part in ("vcos", "vsin", "cos", "sin", "tcos", "tsin", "first", "second")]
    assert measured == ["vddc_level", "free_first", "free_last", "fb_aligned", "ref_edge", "fb_edge", *ripple,
                        "supply_current"]
    for name in measured:
        preset = control.index(next(line for line in control if line.startswith(f"let {name} =")))
        meas = control.index(next(line for line in control if line.startswith(f"meas tran {name} ")))
        check = next(line for line in control[meas:] if line.startswith("if "))
        assert preset < meas
        assert name in check


# SETTLING CHECKS

def test_checks_cover_the_run_after_the_undershoot():
    cycles = loop.check_cycles()
    assert cycles[0] == loop.FIRST_CHECK
    assert np.all(np.diff(cycles) == 1)
    last = loop.check_time(ALIGNED, cycles[-1])
    assert last <= ALIGNED + PUMP_DELAY + SETTLE < last + REF_PERIOD
    assert loop.check_time(loop.idle_corners()[-1], cycles[-1]) < loop.run_length()


def test_run_must_end_at_a_check():
    end = loop.check_time(ALIGNED, 70)
    loop.check_end(end, end, ALIGNED)
    with pytest.raises(LoopError, match="no settling check"):
        loop.check_end(end + REF_PERIOD / 2, end + REF_PERIOD / 2, ALIGNED)
    with pytest.raises(LoopError, match="the deck at"):
        loop.check_end(end, end + REF_PERIOD, ALIGNED)
    with pytest.raises(LoopError, match="no settling check"):
        early = loop.check_time(ALIGNED, loop.FIRST_CHECK - 1)
        loop.check_end(early, early, ALIGNED)


def edge_pwl(edges, vdd=VDD):
    points = ["0 0"]
    for edge in edges:
        start = edge - RISE / 2
        points += [f"{start:.12e} 0", f"{start + RISE:.12e} {vdd}", f"{start + REF_PERIOD / 2:.12e} {vdd}",
                   f"{start + REF_PERIOD / 2 + RISE:.12e} 0"]
    return "PWL(" + " ".join(points) + ")"


def ripple_amplitude(cycle, tail):
    """45 MHz phasors of the test vctrl over the window ending at a check and the one before, as the bench reads them."""
    stop = loop.check_time(ALIGNED, cycle)
    t = np.linspace(stop - 2 * WINDOW_SPAN, stop, 40001)
    v = sample_vctrl(t, tail)
    before, _ = spur.phasor_on_line(t, v, loop.REF_HZ, stop - 2 * WINDOW_SPAN, loop.WINDOW)
    last, _ = spur.phasor_on_line(t, v, loop.REF_HZ, stop - WINDOW_SPAN, loop.WINDOW)
    return before, last


WINDOW_SPAN = loop.WINDOW * REF_PERIOD
RIPPLE_TAU = 0.3e-6


def sample_vctrl(t, tail):
    return 0.8 + 2e3 * (t - ALIGNED) + (60e-6 + tail * np.exp(-(t - ALIGNED) / RIPPLE_TAU)) * np.sin(2 * np.pi * 45e6 * t + 0.7)


@pytest.mark.parametrize("decay, tail", [(14.0, 0.0), (60.0, 0.0), (14.0, 20e-3)])
def test_deck_stops_at_the_first_settled_window(tmp_path, decay, tail):
    cycles = np.arange(1, 131)
    ref = ALIGNED - PHASE_STEP + RISE / 2 + cycles * REF_PERIOD
    offsets = 21e-12 + 400e-12 * np.exp(-cycles / decay)
    vctrl = (f"0.8 + 2e3 * (time - {ALIGNED:.6e}) + (60e-6 + {tail} * exp(-(time - {ALIGNED:.6e}) / {RIPPLE_TAU}))"
             f" * sin({2 * np.pi * 45e6:.9e} * time + 0.7)")
    deck = ["settling checks", f"Vref ref 0 {edge_pwl(ref)}", f"Vfb fb 0 {edge_pwl(ref + offsets)}",
            "Rref ref 0 1k", "Rfb fb 0 1k", f"Bvctrl xdut.vctrl 0 V = {vctrl}", "Rvctrl xdut.vctrl 0 1k",
            *loop.spur_probe_lines(), ".control", "set num_threads=1", "set numdgt=10",
            f"save v(ref) v(fb) v(xdut.vctrl) {' '.join(name for name in loop.saved_vectors() if 'probe' in name)}",
            "stop when time=100n",
            f"tran 20p {ref[-1]:.6e} 0 50p", f"let fb_aligned = {ALIGNED:.9e}", f"let fb_threshold = {VDD / 2}",
            *loop.settling_lines(VDD), "print run_end", ".endc", ".end"]
    (tmp_path / "checks.sp").write_text("\n".join(deck) + "\n")
    done = ngspice.run(tmp_path / "checks.sp", tmp_path)

    drifts = {cycle: np.mean(offsets[cycle - 10:cycle]) - np.mean(offsets[cycle - 20:cycle - 10])
              for cycle in loop.check_cycles()}
    passed = []
    for cycle, drift in drifts.items():
        if abs(drift) < loop.STOP_DRIFT:
            before, last = ripple_amplitude(cycle, tail)
            if abs(last - before) < loop.SPUR_SETTLED * abs(last):
                passed.append(cycle)
                break
    expected = passed[0] if passed else loop.check_cycles()[-1]
    assert (decay == 14.0) == bool(passed)
    assert ngspice.value(done.log, "run_end") == pytest.approx(loop.check_time(ALIGNED, expected), abs=1e-12)
    assert ngspice.value(done.log, "check_drift") == pytest.approx(drifts[expected], abs=0.15e-12)
    if not passed:
        return
    before, last = ripple_amplitude(expected, tail)
    assert ngspice.value(done.log, "ripple_last") == pytest.approx(abs(last), rel=0.01)
    assert ngspice.value(done.log, "ripple_before") == pytest.approx(abs(before), rel=0.01)
    assert ngspice.value(done.log, "ripple_move") == pytest.approx(abs(last - before), rel=0.02, abs=0.2e-6)
    if tail:
        phase_only = next(cycle for cycle, drift in drifts.items() if abs(drift) < loop.STOP_DRIFT)
        assert expected > phase_only + 5


def test_failed_check_stops_ngspice(tmp_path):
    deck = "\n".join([
        "failed check",
        "V1 a 0 1",
        "R1 a 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        *loop.failed("1 > 0", "planted failure"),
        "echo after the check",
        ".endc",
        ".end",
    ])
    path = tmp_path / "failed.sp"
    path.write_text(deck + "\n")
    with pytest.raises(NgspiceError, match="planted failure"):
        ngspice.run(path, tmp_path, tolerated=loop.STEPPING_WARNING)
    assert "after the check" not in (tmp_path / "failed.log").read_text()


def test_operating_point_reads_node_voltages_of_the_first_point():
    from pathlib import Path
    from sampling_clock.loop import raw_first_point
    voltages = raw_first_point(Path(__file__).parent / "cases" / "op_point_raw.txt")
    assert voltages == {"xdut.vctrl": pytest.approx(0.84)}


def test_operating_point_without_values_fails(tmp_path):
    from sampling_clock.loop import raw_first_point
    path = tmp_path / "cut.raw"
    path.write_text("Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n")
    with pytest.raises(LoopError):
        raw_first_point(path)
    path.write_text("Title: nothing\n")
    with pytest.raises(LoopError):
        raw_first_point(path)


def test_long_shape_is_loaded_whole(tmp_path):
    points = loop.reference_points(VDD)
    lines = loop.redraw("V1", "ref", points)
    assert max(len(line) for line in lines) < 4000
    deck = ["redraw", "V1 a 0 PWL(0 0 1 0)", "R1 a 0 1k", ".control", "op", "setplot const",
            "let fb_aligned = 1e-6", "let corner = 5e-9", *lines, "echo $&ref_pwl > shape.txt", ".endc", ".end"]
    (tmp_path / "redraw.sp").write_text("\n".join(deck) + "\n")
    subprocess.run(["ngspice", "-b", "redraw.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=120)
    loaded = [float(number) for number in (tmp_path / "shape.txt").read_text().split()]
    expected = [number for time, level, moves in points for number in (time + 1e-6 * moves, level)]
    expected[2] = 5e-9
    assert len(loaded) == len(expected) > 1000
    assert loaded == pytest.approx(expected, rel=2e-5, abs=1e-15)


# LOCKED SPUR

def linear_params(gain=80e6, lag=26.5e-9, fast=0.8):
    from sampling_clock.model import BANDS, Params
    bands = [[[0.3, 1.5], [1.44e9 + gain * (0.3 - 0.85), 1.44e9 + gain * (1.5 - 0.85)]] for _ in range(BANDS)]
    return Params(bands=bands, vco_lag_s=lag, vco_fast_ratio=fast)


def locked_vctrl(ripple, drift=0.0, level=0.85, cycles=24):
    t = np.arange(0.0, cycles * REF_PERIOD, 13.9e-12)
    tank = 0.08 * np.sin(2 * np.pi * 2.88e9 * t + 0.2)
    return t, level + ripple * np.cos(2 * np.pi * t / REF_PERIOD + 1.1) + drift * t / REF_PERIOD + tank


def test_locked_spur_of_a_known_ripple():
    # 100 uV at 80 MHz/V, the lag leaving |1 + j 0.8 w T| / |1 + j w T| of it at 45 MHz
    omega = 2 * np.pi * 45e6 * 26.5e-9
    gain = 80e6 * abs(1 + 0.8j * omega) / abs(1 + 1j * omega)
    expected = 20 * np.log10(gain * 100e-6 / 45e6 / 2)
    t, v = locked_vctrl(100e-6, drift=3e-6)
    figures = loop.locked_spur(t, v, t[-1], linear_params(), 2)
    assert figures["spur_ripple_uv"] == pytest.approx(100, rel=3e-3)
    assert figures["spur_line_uv_per_cycle"] == pytest.approx(3, abs=0.05)
    assert figures["spur_kvco_mhz_per_v"] == pytest.approx(80, rel=1e-6)
    assert figures["spur_gain_45mhz_mhz_per_v"] == pytest.approx(gain / 1e6, rel=1e-6)
    assert figures["spur_vco_dbc"] == pytest.approx(expected, abs=0.03)
    assert figures["spur_out_dbc"] == pytest.approx(expected - 6.02, abs=0.03)


def test_locked_spur_follows_the_gain_and_the_lag():
    t, v = locked_vctrl(100e-6)
    base = loop.locked_spur(t, v, t[-1], linear_params(), 2)["spur_vco_dbc"]
    doubled = loop.locked_spur(t, v, t[-1], linear_params(gain=160e6), 2)["spur_vco_dbc"]
    assert doubled - base == pytest.approx(6.02, abs=0.01)
    assert loop.locked_spur(t, v, t[-1], linear_params(lag=0.0), 2)["spur_vco_dbc"] > base + 1.5


def test_locked_spur_needs_a_settled_ripple():
    t, v = locked_vctrl(100e-6)
    v += 60e-6 * np.exp(-t / 0.2e-6) * np.cos(2 * np.pi * t / REF_PERIOD + 1.1)
    assert loop.locked_spur(t, v, t[-1], linear_params(), 2)["spur_settle_pct"] > 100 * loop.SPUR_SETTLED

    # A part in quadrature that falls from 50 to 30 uV moves the amplitude by 6.6 % and the phasor by 18 %
    t, v = locked_vctrl(100e-6)
    fall = 10 * REF_PERIOD / np.log(5 / 3)
    v += 50e-6 * np.exp(-(t - (t[-1] - 20 * REF_PERIOD)) / fall) * np.sin(2 * np.pi * t / REF_PERIOD + 1.1)
    figures = loop.locked_spur(t, v, t[-1], linear_params(), 2)
    assert figures["spur_ripple_uv"] == pytest.approx(np.hypot(100, 30), rel=0.02)
    assert figures["spur_settle_pct"] > 100 * loop.SPUR_SETTLED
    t, v = locked_vctrl(100e-6, drift=3e-6)
    assert abs(loop.locked_spur(t, v, t[-1], linear_params(), 2)["spur_settle_pct"]) < 0.5


def test_locked_spur_needs_the_curve_around_vctrl_and_a_clean_record():
    t, v = locked_vctrl(100e-6, level=1.48)
    with pytest.raises(LoopError):
        loop.locked_spur(t, v, t[-1], linear_params(), 2)
    t, v = locked_vctrl(100e-6)
    v[-500] = np.nan
    with pytest.raises(MeasurementError):
        loop.locked_spur(t, v, t[-1], linear_params(), 2)
    with pytest.raises(MeasurementError):
        loop.locked_spur(t[-2000:], v[-2000:], t[-1], linear_params(), 2)
