import math

import numpy as np
import pytest

from sampling_clock.spur import (boxcar, harmonic_amplitude, harmonic_on_line, loaded_gain, lock_point, next_offset,
                                  spur_dbc, tank_charge, tank_frequency, tank_span, window_drift, window_mean, zero_phase)
from sampling_clock.waveform import MeasurementError

REF = 45e6
PERIOD = 1 / REF
STEP = 7.3e-12     # not a divisor of the period


def ripple(amplitude, cycles=3, offset=1.0, phase=0.4, extra=None):
    t = np.arange(0.0, cycles * PERIOD, STEP)
    v = offset + amplitude * np.cos(2 * np.pi * REF * t + phase)
    if extra is not None:
        v = v + extra(t)
    return t, v


# HARMONIC

def test_harmonic_reads_a_known_amplitude():
    t, v = ripple(1e-3)
    assert harmonic_amplitude(t, v, REF, 0.3 * PERIOD) == pytest.approx(1e-3, rel=1e-3)


def test_harmonic_ignores_other_harmonics_and_the_mean():
    t, v = ripple(1e-3, extra=lambda t: 5e-3 * np.sin(2 * np.pi * 2 * REF * t) + 2e-3 * np.cos(2 * np.pi * 32 * REF * t))
    assert harmonic_amplitude(t, v, REF, 0.5 * PERIOD) == pytest.approx(1e-3, rel=1e-3)


def test_harmonic_of_a_pulse_train():
    # a 1 ns rectangle of height h every period has a fundamental of 2 h sin(pi f w) / pi
    t = np.arange(0.0, 3 * PERIOD, 1e-12)
    height, width = 2e-3, 1e-9
    v = np.where((t % PERIOD) < width, height, 0.0)
    expected = 2 * height * math.sin(math.pi * REF * width) / math.pi
    assert harmonic_amplitude(t, v, REF, 0.5 * PERIOD) == pytest.approx(expected, rel=1e-2)


def test_harmonic_over_several_periods_averages_them():
    t = np.arange(0.0, 5 * PERIOD, STEP)
    envelope = np.where(t < 2 * PERIOD, 1e-3, 3e-3)
    v = envelope * np.cos(2 * np.pi * REF * t)
    assert harmonic_amplitude(t, v, REF, 0.0, 4) == pytest.approx(2e-3, rel=1e-2)


@pytest.mark.parametrize("start", [-1e-9, 2.5 * PERIOD])
def test_harmonic_window_outside_the_record_fails(start):
    t, v = ripple(1e-3)
    with pytest.raises(MeasurementError):
        harmonic_amplitude(t, v, REF, start)


def test_harmonic_garbled_record_fails():
    t, v = ripple(1e-3)
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        harmonic_amplitude(t, v, REF, 0.0)
    with pytest.raises(MeasurementError):
        harmonic_amplitude(t[::-1], v, REF, 0.0)
    with pytest.raises(MeasurementError):
        harmonic_amplitude(t[:5], v[:5], REF, 0.0)


# HARMONIC ON A LINE

@pytest.mark.parametrize("slope", [0.0, 2e-6 / PERIOD, -5e-6 / PERIOD])
def test_harmonic_on_line_reads_amplitude_and_slope_under_a_ramp(slope):
    t, v = ripple(64e-6, cycles=11, extra=lambda t: slope * t + 3e-6 * np.cos(2 * np.pi * 2 * REF * t))
    amplitude, fitted = harmonic_on_line(t, v, REF, 0.4 * PERIOD, 10)
    assert amplitude == pytest.approx(64e-6, rel=2e-3)
    assert fitted == pytest.approx(slope, abs=0.05e-6 / PERIOD)


def test_harmonic_on_line_keeps_what_a_plain_bin_loses_to_a_ramp():
    # 100 uV a cycle over 10 cycles puts 32 uV into a plain bin
    t, v = ripple(64e-6, cycles=11, extra=lambda t: 100e-6 / PERIOD * t)
    assert abs(harmonic_amplitude(t, v, REF, 0.0, 10) / 64e-6 - 1) > 0.1
    assert harmonic_on_line(t, v, REF, 0.0, 10)[0] == pytest.approx(64e-6, rel=2e-3)


def test_harmonic_on_line_garbled_or_short_record_fails():
    t, v = ripple(64e-6, cycles=11)
    with pytest.raises(MeasurementError):
        harmonic_on_line(t, v, REF, 2 * PERIOD, 10)
    bad = v.copy()
    bad[50] = np.nan
    with pytest.raises(MeasurementError):
        harmonic_on_line(t, bad, REF, 0.0, 10)
    with pytest.raises(MeasurementError):
        harmonic_on_line(t[::-1], v, REF, 0.0, 10)
    with pytest.raises(MeasurementError):
        harmonic_on_line(t, v, REF, 0.0, 0.5)


# BOXCAR

def test_boxcar_removes_the_tank_and_keeps_the_ripple():
    tank = 1 / 1.451e9
    t, v = ripple(1e-3, extra=lambda t: 15e-3 * np.sin(2 * np.pi * t / tank + 0.3))
    smooth_t, smooth_v = boxcar(t, v, tank)
    assert harmonic_amplitude(smooth_t, smooth_v, REF, 0.5 * PERIOD) == pytest.approx(1e-3, rel=2e-3)
    inside = (smooth_t > PERIOD) & (smooth_t < 2 * PERIOD)
    assert np.ptp(smooth_v[inside]) == pytest.approx(2e-3, rel=2e-2)


def test_boxcar_too_wide_fails():
    t, v = ripple(1e-3, cycles=1)
    with pytest.raises(MeasurementError):
        boxcar(t, v, 2 * PERIOD)


# SPUR

def test_spur_of_a_known_ripple():
    # 1 mV at 80 MHz/V: deviation 80 kHz, index 1.78e-3, sideband -61.0 dBc
    assert spur_dbc(1e-3, 80e6, REF) == pytest.approx(20 * math.log10(80e3 / REF / 2), abs=1e-6)
    assert spur_dbc(1e-3, 80e6, REF) == pytest.approx(-61.02, abs=0.01)


def test_spur_scales_with_amplitude_and_gain():
    base = spur_dbc(1e-3, 80e6, REF)
    assert spur_dbc(2e-3, 80e6, REF) - base == pytest.approx(6.02, abs=0.01)
    assert spur_dbc(1e-3, 40e6, REF) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("amplitude, gain", [(0.0, 80e6), (-1e-3, 80e6), (1e-3, 0.0), (1e-3, -80e6), (float("nan"), 80e6)])
def test_spur_rejects_unusable_inputs(amplitude, gain):
    with pytest.raises(MeasurementError):
        spur_dbc(amplitude, gain, REF)


# LOCK POINT

def test_lock_point_of_a_quadratic_curve():
    levels = [0.5, 0.7, 0.9, 1.1, 1.3]
    curve = lambda v: 1.40e9 + 90e6 * (v - 0.5) - 20e6 * (v - 0.5) ** 2
    level, slope = lock_point(levels, [curve(v) for v in levels], 1.44e9)
    assert curve(level) == pytest.approx(1.44e9, rel=1e-9)
    assert slope == pytest.approx(90e6 - 40e6 * (level - 0.5), rel=1e-6)


def test_lock_point_takes_levels_in_any_order():
    levels = [1.3, 0.5, 1.1, 0.7, 0.9]
    frequencies = [1.40e9 + 80e6 * v for v in levels]
    level, slope = lock_point(levels, frequencies, 1.44e9)
    assert level == pytest.approx(0.5, abs=1e-9)
    assert slope == pytest.approx(80e6, rel=1e-6)


def test_lock_point_outside_the_band_fails():
    with pytest.raises(MeasurementError):
        lock_point([0.5, 0.9, 1.3], [1.45e9, 1.48e9, 1.51e9], 1.44e9)


def test_lock_point_falling_curve_fails():
    with pytest.raises(MeasurementError):
        lock_point([0.5, 0.9, 1.3], [1.50e9, 1.44e9, 1.40e9], 1.44e9)


# ZERO PHASE

def test_zero_phase_between_probes():
    phases = [-40e-12, 0.0, 40e-12]
    charges = [-20e-15, -2e-15, 16e-15]
    assert zero_phase(phases, charges) == pytest.approx(4.444e-12, rel=1e-3)


def test_zero_phase_sign_follows_the_charge():
    phases = [-40e-12, 0.0, 40e-12]
    assert zero_phase(phases, [-16e-15, 2e-15, 20e-15]) == pytest.approx(-4.444e-12, rel=1e-3)


def test_zero_phase_without_a_crossing_fails():
    with pytest.raises(MeasurementError):
        zero_phase([-40e-12, 0.0, 40e-12], [1e-15, 2e-15, 3e-15])
    with pytest.raises(MeasurementError):
        zero_phase([-40e-12, 0.0, 40e-12], [3e-15, 2e-15, -1e-15])


# NGSPICE ECHO LINES

def test_tagged_reads_every_index_in_order():
    from sampling_clock.pump import tagged
    text = "noise line\nvco_level 1 1.46E+09\nvco_level 0 1.44E+09\nother 0 5\n"
    assert tagged(text, "vco_level", 2) == [1.44e9, 1.46e9]


@pytest.mark.parametrize("text", ["vco_level 0 1.44E+09\n", "vco_level 0 1.44E+09\nvco_level 1 failed\n",
                                  "vco_level 0 1.44E+09\nvco_level 2 1.46E+09\n"])
def test_tagged_missing_or_failed_value_fails(text):
    from sampling_clock.pump import PumpError, tagged
    with pytest.raises(PumpError):
        tagged(text, "vco_level", 2)


def test_tagged_garbled_value_fails():
    from sampling_clock.pump import PumpError, tagged
    with pytest.raises(PumpError):
        tagged("vco_level 0 1.4x4E+09\n", "vco_level", 1)


# HELD TUNING RUN

def test_held_frequencies_take_three_levels_where_the_second_reaches_the_target():
    from sampling_clock.pump import LEVELS, TARGET_HZ, held_frequencies
    text = "vco_level 0 1.42E+09\nvco_level 1 1.45E+09\nvco_level 2 1.47E+09\n"
    assert held_frequencies(text) == [1.42e9, 1.45e9, 1.47e9]
    assert len(LEVELS) == 4 and TARGET_HZ < 1.45e9


@pytest.mark.parametrize("text", ["vco_level 0 1.40E+09\nvco_level 1 1.43E+09\nvco_level 2 1.45E+09\n",
                                  "vco_level 0 1.40E+09\nvco_level 1 1.43E+09\nvco_level 2 1.45E+09\n"
                                  "vco_level 3 failed\n",
                                  "vco_level 0 1.42E+09\nvco_level 1 1.45E+09\n"])
def test_held_frequencies_missing_a_needed_level_fail(text):
    from sampling_clock.pump import PumpError, held_frequencies
    with pytest.raises(PumpError):
        held_frequencies(text)


@pytest.mark.parametrize("gain, levels", [(80e6, 3), (40e6, 4)])
def test_held_run_in_ngspice_stops_once_the_fit_has_its_levels(tmp_path, gain, levels):
    """A behavioural oscillator at 1.425 GHz at the first level, rising by gain a volt. At 80 MHz/V the second level
    reaches the target and the run must end before the last level; at 40 MHz/V it must run all four."""
    import re
    import subprocess
    from sampling_clock import pump
    deck = pump.vco_deck("* header", "* cells", 1.8, 2)
    control = deck[deck.index(".control"):deck.index(".endc")]
    source = re.search(r"^Vvctrl .*$", deck, re.MULTILINE).group(0)
    lines = ["held run on a behavioural oscillator", source, "Rvctrl vctrl_drive vctrl 100", "Rload vctrl 0 1meg",
             f"Bphase 0 phase I=2*pi*(1.425e9+{gain:g}*(v(vctrl)-{pump.LEVELS[0]}))", "Cphase phase 0 1",
             "Bp vco_p 0 V=0.3*sin(v(phase))", "Bn vco_n 0 V=-0.3*sin(v(phase))",
             control, "let finish = time[length(time) - 1]", "echo finish $&finish", ".endc", ".end"]
    (tmp_path / "held.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "held.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    frequencies = pump.held_frequencies(done.stdout)
    assert len(frequencies) == levels
    expected = [1.425e9 + gain * (level - pump.LEVELS[0]) for level in pump.LEVELS[:levels]]
    assert frequencies == pytest.approx(expected, rel=2e-4)
    finish = float(re.search(r"^finish (\S+)", done.stdout, re.MULTILINE).group(1))
    last_level = pump.VCO_START + pump.VCO_LEVEL * (len(pump.LEVELS) - 2)
    if levels == 3:
        assert last_level <= finish < last_level + 1e-9
    else:
        assert finish == pytest.approx(last_level + pump.VCO_LEVEL, abs=1e-12)


# CLOCKS DIVIDED FROM THE TANK

def model_delay(deck, model):
    line = next(line for line in deck.splitlines() if line.startswith(f".model {model} "))
    return float(line.split("rise_delay=")[1].split()[0])


@pytest.mark.parametrize("offset", [48.94e-12, -12.37e-12])
def test_ripple_deck_puts_fb_behind_ref_by_the_offset(offset):
    from sampling_clock.pump import ripple_deck
    deck = ripple_deck("* header", "* cells", 1.8, 2, 0.71, 1.2e-9, offset, 500e-6, "ripple.txt")
    assert model_delay(deck, "ref_delay") == pytest.approx(1.2e-9, abs=1e-15)
    assert model_delay(deck, "fb_delay") - model_delay(deck, "ref_delay") == pytest.approx(offset, abs=1e-15)
    assert "div_factor=32" in deck
    assert "PULSE" not in deck


def test_ripple_deck_releases_vctrl_before_the_judged_windows():
    import re
    from sampling_clock.pump import RIPPLE_READ, ripple_deck
    deck = ripple_deck("* header", "* cells", 1.8, 2, 0.71, 1e-9, 30e-12, 500e-6, "ripple.txt")
    fade = r"\*pwl\(time, 0, 1, (\S+), 1, (\S+), 0, 1, 0\)$"
    tie = re.search(r"^Bhold held 0 I=\(v\(held\)-0\.710000\)\*0\.005" + fade, deck, re.MULTILINE)
    assert tie, "vctrl is not tied to the lock point"
    assert float(tie.group(1)) < float(tie.group(2)) < RIPPLE_READ
    for node, name in (("vctrl", "tie"), ("xlpf.c1_top", "tie_c1")):
        series = re.search(rf"^Btie\S* {re.escape(node)} {name} I=\(v\({re.escape(node)}\)-v\({name}\)\)/200" + fade,
                           deck, re.MULTILINE)
        assert series and series.groups() == tie.groups(), f"the tie's resistor on {node} does not fade with it"

        # nothing else may join the node to the tie's capacitor, which would stay on it after the fade
        assert not re.search(rf"^[RC]\S* {re.escape(node)} {name}\b", deck, re.MULTILINE)


def test_locked_period_is_the_mean_spacing():
    from sampling_clock.pump import locked_period
    tank = 1 / 1.4392e9
    spacings = 32 * tank + np.array([3e-12, -5e-12, 8e-12, -2e-12])
    edges = 10e-9 + np.concatenate([[0.0], np.cumsum(spacings)])
    assert locked_period(edges, tank) == pytest.approx(32 * tank + 1e-12, rel=1e-9)


@pytest.mark.parametrize("count", [16, 64])
def test_locked_period_at_another_ratio_fails(count):
    from sampling_clock.pump import PumpError, locked_period
    tank = 1 / 1.44e9
    with pytest.raises(PumpError):
        locked_period(10e-9 + count * tank * np.arange(6), tank)


def test_locked_period_with_a_missing_edge_fails():
    from sampling_clock.pump import PumpError, locked_period
    tank = 1 / 1.44e9
    edges = list(10e-9 + 32 * tank * np.arange(6))
    del edges[3]
    with pytest.raises(PumpError):
        locked_period(edges, tank)
    with pytest.raises(PumpError):
        locked_period(edges[:1], tank)
    with pytest.raises(PumpError):
        locked_period(edges, float("nan"))


def test_transfer_window_holds_each_pulse_and_no_other():
    import re
    from sampling_clock.pump import REF_PERIOD, SWING, transfer_deck
    deck = transfer_deck("* header", "* cells", 1.8, 0.71, [-SWING, 0.0, SWING])
    enabled = float(re.search(r"Vloop_en .*PWL\(0 0 \S+ 0 (\S+)n", deck).group(1)) * 1e-9
    windows = {(float(a), float(b)) for a, b in re.findall(r"integ i\(Vhold\) from=(\S+) to=(\S+)", deck)}
    assert len(windows) == 1
    start, stop = windows.pop()
    ref_edge = 5e-9
    assert enabled < start < ref_edge - SWING
    assert ref_edge + SWING + 1e-9 < stop < ref_edge - SWING + REF_PERIOD


def test_one_ref_delay_serves_every_corner():
    import sampling_clock.pump as pump
    assert not hasattr(pump, "TANK_DELAY")
    assert 0 < pump.REF_DELAY < pump.REF_PERIOD / 4


# LOCKED WINDOWS

TANK = 1 / 1.44e9


def tank_record(cycles=3, drift=0.0, current=0.0):
    """A 45 MHz ripple and a tank ripple on a level that drifts, and a pump current with a tank ripple."""
    t = np.arange(0.0, cycles * PERIOD, 1.1e-12)
    level = 0.8 + drift * t / PERIOD + 1e-3 * np.cos(2 * np.pi * REF * t + 0.3)
    tank = 20e-3 * np.sin(2 * np.pi * 2 * t / TANK + 0.7)
    pump = current + 3e-4 * np.sin(2 * np.pi * 2 * t / TANK)
    crossings = 0.13 * TANK + TANK * np.arange(int(cycles * PERIOD / TANK) - 1)
    return t, level, level + tank, pump, crossings


def test_tank_frequency_counts_whole_periods():
    crossings = 0.4e-9 + TANK * np.arange(100)
    assert tank_frequency(crossings, 1e-9, 32) == pytest.approx(1.44e9, rel=1e-12)
    assert tank_span(crossings, 1e-9, 32) == pytest.approx((0.4e-9 + TANK, 0.4e-9 + 33 * TANK), rel=1e-12)


def test_tank_span_past_the_record_or_garbled_fails():
    crossings = TANK * np.arange(40)
    with pytest.raises(MeasurementError):
        tank_span(crossings, 10 * TANK, 32)
    with pytest.raises(MeasurementError):
        tank_span(crossings[::-1], 0.0, 32)
    garbled = crossings.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasurementError):
        tank_span(garbled, 0.0, 32)


def test_tank_charge_of_a_known_current():
    t, _, _, pump, crossings = tank_record(current=2e-6)
    assert tank_charge(t, pump, crossings, 0.5 * PERIOD, 32) == pytest.approx(2e-6 * PERIOD, rel=1e-4)


def test_window_mean_of_a_ramp_and_garbled_record():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert window_mean(t, 2 * t, 0.5, 3.5) == pytest.approx(4.0)
    with pytest.raises(MeasurementError):
        window_mean(t, np.array([0.0, np.nan, 1.0, 2.0]), 0.5, 3.5)
    with pytest.raises(MeasurementError):
        window_mean(t, 2 * t, 0.5, 4.5)


@pytest.mark.parametrize("drift", [7e-6, -7e-6, 0.0])
def test_drift_reads_a_known_ramp_under_both_ripples(drift):
    t, _, vctrl, _, _ = tank_record(cycles=5, drift=drift)
    smooth_t, smooth_v = boxcar(t, vctrl, TANK)
    assert window_drift(smooth_t, smooth_v, 0.4 * PERIOD, PERIOD, 2) == pytest.approx(drift, abs=0.05e-6)


def test_drift_window_outside_the_record_fails():
    t, level, _, _, _ = tank_record(cycles=3)
    with pytest.raises(MeasurementError):
        window_drift(t, level, 0.5 * PERIOD, PERIOD, 2)
    with pytest.raises(MeasurementError):
        window_drift(t, level, 0.0, PERIOD, 0)


# LOADED GAIN

def copy_readings(level, gain=75e6, lock=0.75, moved=0.0):
    """Two windows of one VCO copy on a straight tuning curve through 1.44 GHz at lock."""
    return [(1.44e9 + gain * (level - lock), level), (1.44e9 + gain * (1 + moved) * (level - 1e-4 - lock), level - 1e-4)]


def test_loaded_gain_and_lock_point_between_the_copies():
    gain, level, change = loaded_gain(copy_readings(0.78), copy_readings(0.73), 1.44e9, 0.025, 0.01)
    assert gain == pytest.approx(75e6, rel=1e-9)
    assert level == pytest.approx(0.75, abs=1e-9)
    assert change == pytest.approx(0.0, abs=1e-9)


def test_loaded_gain_swapped_copies_fail():
    with pytest.raises(MeasurementError):
        loaded_gain(copy_readings(0.73), copy_readings(0.78), 1.44e9, 0.025, 0.01)


def test_loaded_gain_still_settling_fails():
    high = copy_readings(0.78, moved=0.03)
    low = copy_readings(0.73)
    with pytest.raises(MeasurementError, match="settled"):
        loaded_gain(high, low, 1.44e9, 0.025, 0.01)


@pytest.mark.parametrize("lock", [0.68, 0.83])
def test_loaded_gain_lock_point_far_outside_fails(lock):
    with pytest.raises(MeasurementError, match="outside"):
        loaded_gain(copy_readings(0.78, lock=lock), copy_readings(0.73, lock=lock), 1.44e9, 0.025, 0.01)


def test_loaded_gain_garbled_reading_fails():
    high = copy_readings(0.78)
    high[1] = (float("nan"), 0.78)
    with pytest.raises(MeasurementError):
        loaded_gain(high, copy_readings(0.73), 1.44e9, 0.025, 0.01)
    with pytest.raises(MeasurementError):
        loaded_gain(copy_readings(0.78)[:1], copy_readings(0.73), 1.44e9, 0.025, 0.01)


# BALANCE SEARCH

def test_next_offset_newton_step_on_the_slope():
    # the tie takes up 5 fC a cycle at 40 ps with 500 uA: fb must come 10 ps earlier
    assert next_offset(40e-12, 5e-15, 500e-6, 200e-12) == pytest.approx(30e-12, abs=1e-18)
    assert next_offset(40e-12, -5e-15, 500e-6, 200e-12) == pytest.approx(50e-12, abs=1e-18)


@pytest.mark.parametrize("offset, charge, slope", [(40e-12, float("nan"), 500e-6), (float("nan"), 5e-15, 500e-6),
                                                   (40e-12, 5e-15, 0.0), (40e-12, 5e-15, -500e-6),
                                                   (40e-12, 150e-15, 500e-6)])
def test_next_offset_unusable_readings_or_a_long_move_fail(offset, charge, slope):
    with pytest.raises(MeasurementError):
        next_offset(offset, charge, slope, 200e-12)


def test_balance_slope_uses_the_pair_around_zero():
    from sampling_clock.pump import balance_slope
    phases = [-2e-9, 0.0, 2e-9]
    assert balance_slope(phases, [-1.04e-12, -20e-15, 0.98e-12]) == pytest.approx(0.5e-3, rel=1e-9)
    assert balance_slope(phases, [-1.02e-12, 20e-15, 1.04e-12]) == pytest.approx(0.52e-3, rel=1e-9)


def search_echo(offsets, charges, altered=(1.6e-7, 2.5e-7, 3.7e-7)):
    lines = [f"charge {index} {charge:.6e}" for index, charge in enumerate(charges)]
    lines += [f"offset {index} {offset:.6e}" for index, offset in enumerate(offsets)]
    lines += [f"altered {index} {when:.6e}" for index, when in enumerate(altered)]
    return "\n".join(lines) + "\n"


def test_search_record_accepts_the_rule_and_refuses_another_move():
    from sampling_clock.pump import LARGEST_MOVE, PumpError, search_record
    charge = lambda offset: 450e-6 * (offset - 26e-12)
    offsets = [40e-12]
    for _ in range(3):
        offsets.append(next_offset(offsets[-1], charge(offsets[-1]), 500e-6, LARGEST_MOVE))
    charges = [charge(offset) for offset in offsets[:3]]
    found, read, altered = search_record(search_echo(offsets, charges), 500e-6)
    assert found[-1] == pytest.approx(26e-12, abs=0.1e-12)
    assert read == pytest.approx(charges, rel=1e-5)
    assert altered == pytest.approx([1.6e-7, 2.5e-7, 3.7e-7])
    with pytest.raises(PumpError, match="rule"):
        search_record(search_echo(offsets[:3] + [offsets[3] + 1e-12], charges), 500e-6)


@pytest.mark.parametrize("text", ["charge 0 5e-15\noffset 0 4e-11\n",
                                  "charge 0 failed\ncharge 1 1e-15\noffset 0 4e-11\noffset 1 3e-11\n"
                                  "offset 2 3e-11\naltered 0 1.6e-7\naltered 1 2.5e-7\n",
                                  "first_edge failed\n", "offset 1 failed\n",
                                  "charge 0 5x-15\ncharge 1 1e-15\noffset 0 4e-11\noffset 1 3e-11\n"
                                  "offset 2 3e-11\naltered 0 1.6e-7\naltered 1 2.5e-7\n"])
def test_search_record_missing_failed_or_garbled_step_fails(text):
    from sampling_clock.pump import PumpError, search_record
    with pytest.raises(PumpError):
        search_record(text, 500e-6)


@pytest.mark.parametrize("text", ["", "judged 4.3E-07\njudged 4.3E-07\n", "judged 4.3x-07\n", "judged 4.1E-07\n",
                                  "judged 4.5E-07\n"])
def test_judged_start_missing_twice_garbled_or_off_its_edge_fails(text):
    from sampling_clock.pump import PumpError, judged_start
    with pytest.raises(PumpError):
        judged_start(text, 420e-9)


def test_judged_start_sits_a_quarter_cycle_before_the_edge_less_the_lead():
    from sampling_clock.pump import LEAD, REF_PERIOD, judged_start
    assert judged_start("judged 4.3E-07\n", 420e-9) == pytest.approx(430e-9 - LEAD - REF_PERIOD / 4, abs=1e-15)


def test_alteration_between_edges_only():
    from sampling_clock.pump import PumpError, check_alterations
    edges = 8e-9 + PERIOD * np.arange(8)
    check_alterations(edges, [edges[3] + PERIOD / 4, edges[6] + PERIOD / 4], PERIOD)
    for when in (edges[3] + 0.5e-9, edges[3] + PERIOD / 2 - 1e-9, edges[0] - 1e-9):
        with pytest.raises(PumpError):
            check_alterations(edges, [when], PERIOD)


def test_search_in_ngspice_balances_a_known_pump(tmp_path):
    """The pump gives 500 uA for as long as ref leads fb, less 1 uA throughout, and the load draws 2 uA, so the
    ties take up nothing at 3 uA x 32 tank periods / 500 uA, 133.3 ps, though the slope given is 5 % low. Once the
    ties are gone a further 0.5 uA is drawn, which the free reading must find from the drift of the filter."""
    import subprocess
    from sampling_clock import pump
    iup, bias, load, extra = 500e-6, 1e-6, 2e-6, 0.5e-6
    period = 32 / 1.44e9
    tied = max(cycle + cycles for cycle, cycles, kind in pump.SEARCH if kind == "tied")
    free = [(cycle, cycles) for cycle, cycles, kind in pump.SEARCH if kind == "free"]
    assert pump.SEARCH[-1][2] == "free" and len(free) == 1
    release = ((tied + 1) * period, (tied + 1.6) * period)
    end = free[0][0] + 2 * free[0][1] + 2
    lines = ["balance search on a behavioural pump",
             "Vp vco_p 0 SIN(0 0.3 1.44e9)", "Vn vco_n 0 SIN(0 -0.3 1.44e9)",
             *pump.locked_clocks(1.8, 1e-9, 150e-12),
             f"Bpump 0 vctrl I={iup}*max(0, v(ref)/1.8-v(fb)/{pump.FB_HIGH})-{bias}",
             f"Iload vctrl 0 {load}", f"Iextra vctrl 0 PWL(0 0 {release[1]:.6e} 0 {release[1] + 1e-9:.6e} {extra})",
             "Cvctrl vctrl 0 1p", "Rfilter vctrl top 10k", f"Cfilter top 0 {pump.FILTER_CAPACITANCE - 1e-12:.4e}",
             *pump.hold(0.9, release, ("vctrl", "top")),
             ".control",
             *pump.search_control(1.8, 1e-9, 150e-12, 0.95 * iup, end * period, "search.txt",
                                  ["v(ref)", "v(vco_p)", "v(vco_n)", "i(Vtie)", "i(Vtie_c1)", "v(top)"], "top"),
             ".endc", ".end"]
    (tmp_path / "search.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    offsets, charges, altered = pump.search_record(done.stdout, 0.95 * iup)
    assert charges[0] == pytest.approx(iup * 150e-12 - (bias + load) * period, rel=0.01)
    assert offsets[0] == pytest.approx(150e-12, abs=1e-16)
    assert offsets[-2] == pytest.approx((bias + load) * period / iup, abs=0.2e-12)
    assert charges[-1] == pytest.approx(-extra * period, rel=0.05)
    assert offsets[-1] == pytest.approx((bias + load + extra) * period / iup, abs=1.5e-12)
    assert len(altered) == len(pump.SEARCH)


def test_search_in_ngspice_ends_after_the_judged_edges(tmp_path):
    """Given the start of the judged windows, the run must echo the first edge from there and end just after the
    last of the 2 WINDOW + 1 edges that the windows need, well before the run's own stop."""
    import subprocess
    from sampling_clock import pump, waveform
    period = 32 / 1.44e9
    read = 20.3 * period
    bound = 40 * period
    lines = ["judged windows on a behavioural pump",
             "Vp vco_p 0 SIN(0 0.3 1.44e9)", "Vn vco_n 0 SIN(0 -0.3 1.44e9)",
             *pump.locked_clocks(1.8, 1e-9, 150e-12),
             "Bpump 0 vctrl I=500u*max(0, v(ref)/1.8-v(fb)/1.5)-3u",
             "Cvctrl vctrl 0 1p", "Rfilter vctrl top 10k", "Cfilter top 0 63p",
             *pump.hold(0.9, (12 * period, 12.6 * period), ("vctrl", "top")),
             ".control",
             *pump.search_control(1.8, 1e-9, 150e-12, 500e-6, bound, "search.txt",
                                  ["v(ref)", "v(vco_p)", "v(vco_n)", "i(Vtie)", "i(Vtie_c1)", "v(top)"], "top",
                                  read=read),
             ".endc", ".end"]
    (tmp_path / "search.sp").write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    pump.search_record(done.stdout, 500e-6)
    times, columns = waveform.read_table(tmp_path / "search.txt", ["v(ref)"])
    edges = waveform.crossings(times, columns["v(ref)"], 0.9, "rise")
    start = pump.judged_start(done.stdout, read)
    judged = [edge for edge in edges if edge - pump.LEAD >= start]
    assert judged[0] - pump.LEAD >= read > judged[0] - pump.LEAD - period
    assert len(judged) == 2 * pump.WINDOW + 1
    assert judged[-1] < times[-1] < judged[-1] + 1.5e-9

