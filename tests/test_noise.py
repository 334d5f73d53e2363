from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from sampling_clock import noise
from sampling_clock.noise import NoiseError, fit_isf, integrate, isf, jitter, kick_steps, read_spectrum, vco_phase_psd

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1 / 1.44e9


# INTEGRATION

@pytest.mark.parametrize("level", [1e-10, 4e-10])
def test_integral_of_one_over_f_squared(level):
    frequency = np.logspace(4, np.log10(2e7), 57)
    assert integrate(frequency, level / frequency ** 2) == pytest.approx(level * (1 / 1e4 - 1 / 2e7), rel=1e-9)


def test_integral_of_flat_plus_one_over_f():
    frequency = np.logspace(4, 7, 31)
    exact = 1e-12 * (1e7 - 1e4) + 1e-6 * np.log(1e3)
    # a sum of two power laws is not one between points, so a finer grid is needed
    fine = np.logspace(4, 7, 3001)
    assert integrate(fine, 1e-12 + 1e-6 / fine) == pytest.approx(exact, rel=1e-5)
    assert integrate(frequency, 1e-6 / frequency) == pytest.approx(1e-6 * np.log(1e3), rel=1e-9)


@pytest.mark.parametrize("psd", [np.array([1.0, np.nan, 1.0]), np.array([1.0, -1.0, 1.0]), np.array([1.0, 1.0])])
def test_bad_spectrum_fails(psd):
    with pytest.raises(NoiseError):
        integrate(np.array([1e4, 1e5, 1e6]), psd)


# IMPULSE SENSITIVITY

def kicked_edges(shifts, kicks, count=600):
    edges = 100e-9 + np.arange(count) * PERIOD
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick + PERIOD] += shift
    return edges


@pytest.mark.parametrize("sign", [1, -1])
def test_kick_steps_keep_sign(sign):
    kicks = 130e-9 + np.arange(10) * noise.SPACING * PERIOD + np.arange(10) / 10 * PERIOD
    shifts = sign * np.linspace(-0.5e-12, 1e-12, 10)
    phases, steps = kick_steps(kicked_edges(shifts, kicks), kicks, PERIOD)
    # edges arriving early are a phase advance
    assert steps == pytest.approx(-2 * np.pi * shifts / PERIOD, rel=1e-6, abs=1e-9)
    earlier = np.concatenate([[0.0], np.cumsum(shifts)[:-1]])
    assert phases == pytest.approx(((kicks + noise.KICK_HALF - 100e-9 - earlier) / PERIOD) % 1, abs=1e-6)


def drifting_edges(shifts, kicks, slope, count=600):
    """Edges of an oscillator whose frequency falls by slope Hz/s, shifted after each kick."""
    cycles = np.arange(count, dtype=float)
    frequency = 1 / PERIOD
    edges = 100e-9 + (np.sqrt(frequency ** 2 + 2 * slope * cycles) - frequency) / slope
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick + PERIOD] += shift
    return edges


@pytest.mark.parametrize("slope", [-1.5e13, 1.5e13])
def test_kick_steps_ignore_a_drifting_frequency(slope):
    # At this drift two straight lines would be off by more than 1 mrad at every kick.
    kicks = 130e-9 + np.arange(10) * noise.SPACING * PERIOD + np.arange(10) / 10 * PERIOD
    shifts = np.linspace(-0.5e-12, 1e-12, 10)
    _, steps = kick_steps(drifting_edges(shifts, kicks, slope), kicks, PERIOD)
    assert steps == pytest.approx(-2 * np.pi * shifts / PERIOD, abs=2e-5)


def test_kicks_too_close_fail():
    kicks = 130e-9 + np.arange(10) * 3 * PERIOD
    with pytest.raises(NoiseError):
        kick_steps(kicked_edges(np.zeros(10), kicks), kicks, PERIOD)


def test_isf_fit_recovers_harmonics():
    phases = np.arange(24) / 24 + 0.01
    truth = np.array([0.1, 2.0, -1.0, 0.3, 0.0, 0.0, 0.05])
    assert fit_isf(phases, isf(truth, phases)) == pytest.approx(truth, abs=1e-9)


def test_isf_fit_with_too_few_kicks_fails():
    with pytest.raises(NoiseError):
        fit_isf(np.arange(5) / 5, np.ones(5))


# VCO PHASE NOISE

def test_vco_phase_noise_from_bias_points():
    points, frequency = noise.BIAS_POINTS, np.array([1e3, 1e6, 1e8, 1.44e9])
    level, weight = 1e-22, 3e11
    flat = np.full((points, len(frequency)), level)
    tank = {"frequency_hz": frequency, "positive_a2_hz": flat, "negative_a2_hz": flat, "sum_a2_hz": 2 * flat,
            "coil_parallel_ohm": 362.0}
    grid, psd = vco_phase_psd(tank, [0.0, weight, 0.0], 300.0)
    # vco_n sees the opposite weight: each side gives weight^2 / 2 on average, the coil across both 2 weight^2
    coil = 4 * noise.BOLTZMANN * 300.0 / 362.0
    expected = (weight ** 2 * level + 2 * weight ** 2 * coil) / (2 * np.pi * grid) ** 2
    assert psd == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("coefficients, expected", [([0.0, 3e11, 0.0], 0.0), ([3e11, 0.0, 0.0], (2 * 3e11) ** 2)])
def test_tail_flicker_adds_coherently(coefficients, expected):
    # a tail current noise that splits evenly into both nodes above a white floor at the carrier
    points, frequency = noise.BIAS_POINTS, np.array([1e3, 1e6, 1.44e9])
    level = np.tile([1e-18, 1e-20, 1e-24], (points, 1))
    tank = {"frequency_hz": frequency, "positive_a2_hz": level, "negative_a2_hz": level, "sum_a2_hz": 4 * level,
            "coil_parallel_ohm": 1e30}
    grid, psd = vco_phase_psd(tank, coefficients, 300.0)
    place = (np.arange(points) + 0.5) / points
    white = np.mean((noise.isf(coefficients, place) + noise.isf(coefficients, place + 0.5)) ** 2) * 1e-24
    excess = np.array([1e-18, 1e-20]) - 1e-24
    assert psd * (2 * np.pi * grid) ** 2 == pytest.approx(white + expected * excess, rel=1e-6, abs=1e-3)


def test_vco_spectra_on_different_grids_fail():
    tank = {"frequency_hz": [1e3, 1e6], "positive_a2_hz": np.ones((16, 2)), "negative_a2_hz": np.ones((16, 3)),
            "sum_a2_hz": np.ones((16, 2)), "coil_parallel_ohm": 362.0}
    with pytest.raises(NoiseError):
        vco_phase_psd(tank, [0.0, 1.0, 0.0], 300.0)


# WHOLE ESTIMATE

def quiet_sources():
    frequency = np.logspace(3, np.log10(1.44e9), 32)
    tiny = np.full((noise.BIAS_POINTS, len(frequency)), 1e-40)
    low = np.logspace(3, 8, 26)
    return {
        "temperature_k": 300.0,
        "isf": {"coefficients": [0.0, 1.0, 0.0]},
        "tank": {"frequency_hz": frequency, "positive_a2_hz": tiny, "negative_a2_hz": tiny, "sum_a2_hz": 2 * tiny,
                 "coil_parallel_ohm": 1e30},
        "pump": {"frequency_hz": low, "on_a2_hz": np.full(26, 1e-40)},
        "rail": {"frequency_hz": low, "v2_hz": np.full(26, 1e-40), "edge_ps_per_v": {"clk0_rise": 1.0}},
        "reference": {"dbc_at_1khz": -130.0, "floor_dbc": -160.0},
    }


def params(n=32):
    # a filter resistor of 1 mohm keeps its own noise out of the other terms
    return SimpleNamespace(n=n, ref_hz=45e6, icp_up_a=500e-6, icp_dn_a=500e-6, reset_overlap_s=400e-12,
                           r_ohm=1e-3, c1_f=45e-12, c2_f=1.8e-12)


def stiff_loop(params, frequency):
    return np.full(len(frequency), 1e9 + 0j)


@pytest.mark.parametrize("n", [16, 32])
def test_reference_through_a_stiff_loop(n):
    result = jitter(quiet_sources(), params(n), stiff_loop)
    low, high = noise.BAND
    phase = 2 * (1e-13 * 1e6 * (1 / low - 1 / high) + 1e-16 * (high - low)) * n ** 2 / 4
    expected = np.sqrt(phase) / (2 * np.pi * 720e6) * 1e12
    assert result["jitter_by_source_ps"]["reference"] == pytest.approx(expected, rel=1e-3)
    assert result["jitter_rms_ps"] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("sensitivity", [{"clk0_rise": -200.0, "clk90_fall": 500.0}, {"clk0_rise": -500.0, "clk90_fall": 200.0}])
def test_rail_noise_at_the_worst_edge(sensitivity):
    sources = quiet_sources()
    sources["rail"]["v2_hz"] = np.full(26, 1e-18)
    sources["rail"]["edge_ps_per_v"] = sensitivity
    result = jitter(sources, params(), stiff_loop)
    low, high = noise.BAND
    expected = np.sqrt(1e-18 * (high - low)) * 500e-12 * 1e12
    assert result["jitter_by_source_ps"]["rail"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("overlap", [200e-12, 400e-12])
def test_pump_noise_scales_with_its_duty(overlap):
    sources = quiet_sources()
    sources["pump"]["on_a2_hz"] = np.full(26, 1e-20)
    loop = params()
    loop.reset_overlap_s = overlap
    result = jitter(sources, loop, stiff_loop)
    low, high = noise.BAND
    phase = overlap * 45e6 * 1e-20 * (2 * np.pi / 500e-6) ** 2 * 32 ** 2 / 4 * (high - low)
    expected = np.sqrt(phase) / (2 * np.pi * 720e6) * 1e12
    assert result["jitter_by_source_ps"]["pump"] == pytest.approx(expected, rel=1e-3)


def test_missing_source_fails():
    sources = quiet_sources()
    del sources["pump"]
    with pytest.raises(NoiseError):
        jitter(sources, params(), stiff_loop)


def test_gain_of_wrong_length_fails():
    with pytest.raises(NoiseError):
        jitter(quiet_sources(), params(), lambda params, frequency: np.ones(3))


def test_plot_writes_a_png(tmp_path):
    result = jitter(quiet_sources(), params(), stiff_loop)
    noise.plot(result, tmp_path / "phase_noise.png")
    assert (tmp_path / "phase_noise.png").read_bytes()[:4] == b"\x89PNG"


# SPECTRUM FILES

def test_spectrum_file_squares_the_density(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 1e-9\n1e5 1e-9\n")
    frequency, density = read_spectrum(path)
    assert density == pytest.approx([4e-18, 1e-18, 1e-18])


@pytest.mark.parametrize("text", ["frequency onoise_spectrum\n1e3 2e-9\n1e4\n1e5 1e-9\n",
                                  "frequency onoise_spectrum\n1e3 2e-9\n1e4 nan\n1e5 1e-9\n",
                                  "frequency onoise_spectrum\n1e4 2e-9\n1e3 1e-9\n1e5 1e-9\n"])
def test_broken_spectrum_rows_fail(tmp_path, text):
    path = tmp_path / "spectrum.txt"
    path.write_text(text)
    with pytest.raises(NoiseError):
        read_spectrum(path)


def test_garbled_spectrum_fails():
    with pytest.raises(NoiseError):
        read_spectrum(CASES / "wrdata_garbled.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_spectrum(tmp_path / "absent.txt")
