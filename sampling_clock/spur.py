import numpy as np

from sampling_clock.waveform import MeasurementError

RESAMPLE = 16384  # points over the window


def _window(t, v, frequency, start, periods, name):
    """The record as arrays and the end of a window of whole periods from start, refusing what can't be read."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 16:
        raise MeasurementError(f"{name}: {len(t)} samples, too few or of unequal length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError(f"{name}: the record holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"{name}: time does not rise monotonically")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError(f"{name}: frequency {frequency} or period count {periods} is not usable")
    stop = start + periods / frequency
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"{name}: window {start:.4e} to {stop:.4e} s lies outside the record "
                               f"{t[0]:.4e} to {t[-1]:.4e} s")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 16:
        raise MeasurementError(f"{name}: only {inside} samples in the window")
    return t, v, stop


def harmonic_amplitude(t, v, frequency, start, periods=1):
    """Peak amplitude of the component at frequency over a whole number of its periods from start."""
    t, v, stop = _window(t, v, frequency, start, periods, "harmonic")
    period = stop - start

    # Uniform resample, then a rectangle-rule DFT bin, which is exact for a periodic record
    grid = start + period * np.arange(RESAMPLE) / RESAMPLE
    samples = np.interp(grid, t, v)
    phasor = np.exp(-2j * np.pi * periods * np.arange(RESAMPLE) / RESAMPLE)
    return float(2 * abs(np.sum(samples * phasor)) / RESAMPLE)


def phasor_on_line(t, v, frequency, start, periods):
    """Phasor at frequency, in phase with start, and slope of the level, fitted together over whole periods from start.

    A straight line and the harmonic are fitted at once by least squares, because a ramp left in the record leaks
    into the bin of a short window and a line fitted alone takes part of the harmonic with it. Windows a whole
    number of periods apart give phasors that can be compared."""
    t, v, stop = _window(t, v, frequency, start, periods, "harmonic on line")

    grid = (stop - start) * np.arange(RESAMPLE) / RESAMPLE
    samples = np.interp(start + grid, t, v)
    angle = 2 * np.pi * frequency * grid
    basis = np.column_stack([np.ones(RESAMPLE), grid, np.cos(angle), np.sin(angle)])
    (_, slope, cosine, sine), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return complex(cosine, sine), float(slope)


def harmonic_on_line(t, v, frequency, start, periods):
    """Peak amplitude at frequency and slope of the level, fitted together over whole periods from start."""
    phasor, slope = phasor_on_line(t, v, frequency, start, periods)
    return float(abs(phasor)), slope


def boxcar(t, v, width, step=1e-12):
    """Moving average over width on a uniform grid, centred; nulls every harmonic of 1 / width."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 2 or t.shape != v.shape or np.any(np.diff(t) <= 0):
        raise MeasurementError("boxcar: the record is too short or its time does not rise")
    count = int(round(width / step))
    grid = np.arange(t[0], t[-1], step)
    if count < 2 or len(grid) <= count:
        raise MeasurementError(f"boxcar: a window of {width:.3e} s does not fit the record")
    average = np.convolve(np.interp(grid, t, v), np.ones(count) / count, mode="valid")
    return grid[:len(average)] + (count - 1) * step / 2, average


def spur_dbc(amplitude_v, kvco_hz_per_v, ref_hz):
    """Reference sideband of the VCO for a control ripple of this peak amplitude (narrow-band FM)."""
    if not amplitude_v > 0 or not kvco_hz_per_v > 0 or not ref_hz > 0:
        raise MeasurementError(f"spur: amplitude {amplitude_v} V, gain {kvco_hz_per_v} Hz/V and reference "
                               f"{ref_hz} Hz must all be positive")
    deviation = kvco_hz_per_v * amplitude_v / ref_hz
    return float(20 * np.log10(deviation / 2))


def lock_point(levels, frequencies, target):
    """Control voltage where the tuning curve meets target, and its slope there (quadratic through three points)."""
    levels = np.asarray(levels, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(levels) < 3 or levels.shape != frequencies.shape:
        raise MeasurementError(f"lock point: {len(levels)} levels, three or more are needed")
    if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasurementError("lock point: a level has no frequency")
    order = np.argsort(levels)
    levels, frequencies = levels[order], frequencies[order]
    if np.any(np.diff(frequencies) <= 0):
        raise MeasurementError(f"lock point: frequency does not rise with the control voltage: {frequencies}")
    if not frequencies[0] <= target <= frequencies[-1]:
        raise MeasurementError(f"lock point: {target:.4e} Hz lies outside {frequencies[0]:.4e} to "
                               f"{frequencies[-1]:.4e} Hz")

    upper = int(np.clip(np.searchsorted(frequencies, target), 1, len(levels) - 1))
    chosen = [upper - 1, upper, upper + 1] if upper + 1 < len(levels) else [upper - 2, upper - 1, upper]
    curve = np.polyfit(levels[chosen], frequencies[chosen], 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, target]))
             if abs(root.imag) < 1e-9 and levels[upper - 1] - 1e-9 <= root.real <= levels[upper] + 1e-9]
    if not roots:
        raise MeasurementError("lock point: the fitted curve does not cross the target between the levels")
    level = float(roots[0])
    slope = float(np.polyval(np.polyder(curve), level))
    if slope <= 0:
        raise MeasurementError(f"lock point: gain {slope:.4e} Hz/V at {level:.3f} V is not positive")
    return level, slope


def zero_phase(phases, charges):
    """Phase error at which the net charge a cycle crosses zero, by interpolation between the nearest pair."""
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(phases) < 2 or phases.shape != charges.shape:
        raise MeasurementError(f"zero phase: {len(phases)} points, two or more are needed")
    if not np.all(np.isfinite(charges)):
        raise MeasurementError("zero phase: a charge is not a number")
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError(f"zero phase: charge does not rise with the phase error: {charges}")
    if not charges[0] <= 0 <= charges[-1]:
        raise MeasurementError(f"zero phase: no sign change in {charges}")
    upper = int(np.clip(np.searchsorted(charges, 0), 1, len(charges) - 1))
    low, high = upper - 1, upper
    return float(phases[low] - charges[low] * (phases[high] - phases[low]) / (charges[high] - charges[low]))


# LOCKED WINDOWS

def tank_span(crossings, start, periods):
    """First and last of periods + 1 tank crossings from the first one at or after start."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasurementError("tank span: the crossings are not a rising list of times")
    if periods < 1 or int(periods) != periods:
        raise MeasurementError(f"tank span: {periods} periods is not a whole positive count")
    first = int(np.searchsorted(crossings, start))
    last = first + int(periods)
    if last >= len(crossings):
        raise MeasurementError(f"tank span: {periods} tank periods from {start:.4e} s run past the record")
    return crossings[first], crossings[last]


def tank_frequency(crossings, start, periods):
    first, last = tank_span(crossings, start, periods)
    return periods / (last - first)


def window_mean(t, v, start, stop):
    """Time average of a waveform sampled at uneven steps."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError("window mean: times and values differ in shape or are too few")
    if not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
        raise MeasurementError("window mean: the record holds a non-number or a time that does not rise")
    if not stop > start or start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window mean: {start:.4e} to {stop:.4e} s lies outside the record")
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    level = np.interp(grid, t, v)
    return float(np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid)) / (stop - start))


def window_drift(t, v, start, period, cycles):
    """Change of the mean level a period, between two adjacent windows of cycles periods from start."""
    if not period > 0 or cycles < 1 or int(cycles) != cycles:
        raise MeasurementError(f"drift: period {period} or cycle count {cycles} is not usable")
    width = cycles * period
    first = window_mean(t, v, start, start + width)
    second = window_mean(t, v, start + width, start + 2 * width)
    return (second - first) / cycles


def tank_charge(t, current, crossings, start, periods):
    """Charge of a current over a whole number of tank periods from start, so that the tank ripple cancels."""
    first, last = tank_span(crossings, start, periods)
    return window_mean(t, current, first, last) * (last - first)


# LOADED GAIN

def loaded_gain(high, low, target, reach, settled):
    """Gain and lock point from two copies of the VCO, each read in two windows as (frequency, vctrl) pairs.

    The gain is the slope between the copies in the later window, and the earlier window must give the same
    slope within the fraction settled. The lock point may lie up to reach outside the two control levels."""
    if len(high) != 2 or len(low) != 2:
        raise MeasurementError("loaded gain: each copy needs exactly two windows")
    values = np.array([*high, *low], dtype=float)
    if values.shape != (4, 2) or not np.all(np.isfinite(values)) or np.any(values[:, 0] <= 0):
        raise MeasurementError(f"loaded gain: unusable readings {values.tolist()}")
    gains = []
    for (f_high, v_high), (f_low, v_low) in zip(high, low):
        if not v_high > v_low:
            raise MeasurementError(f"loaded gain: the upper copy sits at {v_high:.4f} V, not above {v_low:.4f} V")
        gains.append((f_high - f_low) / (v_high - v_low))
    if not gains[1] > 0:
        raise MeasurementError(f"loaded gain: {gains[1]:.4e} Hz/V is not positive")
    change = gains[1] / gains[0] - 1
    if not abs(change) <= settled:
        raise MeasurementError(f"loaded gain: moved {change:.2%} from one window to the next, so the VCO has not "
                               f"settled")
    (f_high, v_high), (f_low, v_low) = high[1], low[1]
    level = v_low + (target - f_low) / gains[1]
    if not v_low - reach <= level <= v_high + reach:
        raise MeasurementError(f"loaded gain: the lock point {level:.4f} V lies outside {v_low:.4f} to "
                               f"{v_high:.4f} V by more than {reach:.3f} V")
    return gains[1], level, change


# BALANCE SEARCH

def next_offset(offset, charge, slope, largest):
    """One Newton step of the fb offset on the transfer slope: the charge a cycle that vctrl's tie takes up must
    reach zero, as it does in lock."""
    values = np.array([offset, charge, slope, largest], dtype=float)
    if not np.all(np.isfinite(values)) or not slope > 0 or not largest > 0:
        raise MeasurementError(f"next offset: offset {offset}, charge {charge}, slope {slope} or largest move "
                               f"{largest} is not usable")
    move = -charge / slope
    if abs(move) > largest:
        raise MeasurementError(f"next offset: a move of {move * 1e12:.1f} ps is over {largest * 1e12:.0f} ps")
    return offset + move
