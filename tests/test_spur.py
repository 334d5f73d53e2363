import math

import numpy as np
import pytest

from sampling_clock.spur import boxcar, harmonic_amplitude, lock_point, spur_dbc, zero_phase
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


# CLOCKS DIVIDED FROM THE TANK

def model_delay(deck, model):
    line = next(line for line in deck.splitlines() if line.startswith(f".model {model} "))
    return float(line.split("rise_delay=")[1].split()[0])


@pytest.mark.parametrize("offset", [48.94e-12, -12.37e-12])
def test_ripple_deck_puts_fb_behind_ref_by_the_offset(offset):
    from sampling_clock.pump import ripple_deck
    deck = ripple_deck("* header", "* cells", 1.8, 2, 0.71, 1.2e-9, offset, "ripple.txt", 16)
    assert model_delay(deck, "ref_delay") == pytest.approx(1.2e-9, abs=1e-15)
    assert model_delay(deck, "fb_delay") - model_delay(deck, "ref_delay") == pytest.approx(offset, abs=1e-15)
    assert "div_factor=32" in deck
    assert "PULSE" not in deck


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


def test_every_corner_has_a_tank_phase():
    from sampling_clock.loop import PRESETS
    from sampling_clock.pump import CORNERS, REF_PERIOD, TANK_DELAY
    assert set(TANK_DELAY) == set(CORNERS) == set(PRESETS)
    assert all(0 < delay < REF_PERIOD / 4 for delay in TANK_DELAY.values())
