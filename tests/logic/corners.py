import copy
from pathlib import Path

import numpy

from sampling_clock.model import Params

ROOT = Path(__file__).resolve().parents[2]
TARGET_HZ = 1.44e9


# CORNERS
def corner_params(corner):
    """The fitted parameters of a corner, and the file they came from."""
    path = ROOT / "tests" / "cases" / f"params_{corner}.json"
    return Params.from_json(path), str(path.relative_to(ROOT))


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
    """All bands moved up until the slowest band reads preset_count at the preset and bottoms out at floor_hz."""
    preset = preset_count / 128 * TARGET_HZ
    lowest = min(params.bands[7][1])
    gain = max(1.0, (preset - floor_hz) / (preset_hz(params, 7) - lowest))
    result = shifted(params, offset_hz=preset - preset_hz(params, 7), gain=gain)
    result.bands = [[vctrl, [max(f, floor_hz) for f in frequency]] for vctrl, frequency in result.bands]
    return result


def band_at_count(params, band, preset_count):
    """band moved to read preset_count at the preset."""
    result = copy.deepcopy(params)
    vctrl, frequency = params.bands[band]
    lift = preset_count / 128 * TARGET_HZ - preset_hz(params, band)
    result.bands[band] = [list(vctrl), [f + lift for f in frequency]]
    return result


def band_order_reversed(params, band=2, lock_vctrl_v=1.19, faster_count=127.3):
    """band moved down until it reaches 1.44 GHz only at lock_vctrl_v, and the next slower code moved up to read
    faster_count at the preset, more than band."""
    result = copy.deepcopy(params)
    vctrl, frequency = params.bands[band]
    lift = TARGET_HZ - float(numpy.interp(lock_vctrl_v, vctrl, frequency))
    result.bands[band] = [list(vctrl), [f + lift for f in frequency]]
    return band_at_count(result, band + 1, faster_count)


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

