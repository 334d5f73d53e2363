import copy
from pathlib import Path

import numpy

from sampling_clock.model import Params

ROOT = Path(__file__).resolve().parents[2]
TARGET_HZ = 1.44e9


# PLACEHOLDER CORNERS
# Used only while tests/cases/params_CORNER.json is missing. The model's own placeholder stands for tt, and ss and
# ff move its bands by the schematic VCO's f_low shift (-60 and +62 MHz, rounded so that the lock band falls where
# the loop presets put it) and its ring by 5 %.
PLACEHOLDER_SHIFT = {"tt": (0.0, 1.0, 1.0e-6), "ss": (-50e6, 0.95, 1.3e-6), "ff": (62e6, 1.05, 0.8e-6)}


def placeholder_params(corner):
    shift, ring_scale, start = PLACEHOLDER_SHIFT[corner]
    params = Params()
    params.corner = corner
    params.bands = [[list(vctrl), [f + shift for f in frequency]] for vctrl, frequency in params.bands]
    params.ring_hz = [f * ring_scale for f in params.ring_hz]
    params.vco_start_s = start
    params.generator = "logic bench placeholder corner, not fitted"
    return params


def corner_params(corner):
    """The fitted parameters of a corner, or the placeholder while they are missing, and where they came from."""
    path = ROOT / "tests" / "cases" / f"params_{corner}.json"
    if path.exists():
        return Params.from_json(path), str(path.relative_to(ROOT))
    return placeholder_params(corner), "placeholder"


# VARIANTS
def preset_hz(params, band):
    vctrl, frequency = params.bands[band]
    return float(numpy.interp(params.vctrl_preset_v, vctrl, frequency))


def nearest_band(params):
    return min(range(8), key=lambda band: abs(preset_hz(params, band) - TARGET_HZ))


def shifted(params, offset_hz=0.0, scale=1.0, gain=1.0):
    """Every band moved by offset_hz, scaled, and with its slope about the preset multiplied by gain."""
    result = copy.deepcopy(params)
    bands = []
    for band, (vctrl, frequency) in enumerate(params.bands):
        centre = preset_hz(params, band)
        bands.append([list(vctrl), [(centre + gain * (f - centre)) * scale + offset_hz for f in frequency]])
    result.bands = bands
    return result


def band_step_case(params, fraction, gain):
    """1.44 GHz placed at fraction of the step from the nearest band to the next slower one, at the preset."""
    band = min(nearest_band(params), 6)
    step = preset_hz(params, band) - preset_hz(params, band + 1)
    offset = TARGET_HZ + fraction * step - preset_hz(params, band)
    return shifted(params, offset_hz=offset, gain=gain), band


def lowest_band_floor(params, preset_count, floor_hz):
    """All bands moved up until the slowest band reads preset_count at the preset, and none goes below floor_hz."""
    result = shifted(params, offset_hz=preset_count / 128 * TARGET_HZ - preset_hz(params, 7))
    result.bands = [[vctrl, [max(f, floor_hz) for f in frequency]] for vctrl, frequency in result.bands]
    return result


# EXPECTED CODES
def expected_bands(params):
    """Bands whose preset frequency is within one count of the nearest to 1.44 GHz."""
    count_hz = TARGET_HZ / 128
    distance = [abs(preset_hz(params, band) - TARGET_HZ) for band in range(8)]
    best = min(distance)
    return {band for band in range(8) if distance[band] <= best + count_hz}


def expected_trims(params):
    """Trim codes whose ring frequency is within one code step and one count of 720 MHz."""
    ring = params.ring_hz
    step = max(abs(b - a) for a, b in zip(ring, ring[1:]))
    count_hz = TARGET_HZ / 2 / 128
    return {code for code in range(16) if abs(ring[code] - TARGET_HZ / 2) <= step + count_hz}

