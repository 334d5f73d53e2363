import numpy as np

from sampling_clock.waveform import MeasurementError

RESAMPLE = 16384  # points over the window


def harmonic_amplitude(t, v, frequency, start, periods=1):
    """Peak amplitude of the component at frequency over a whole number of its periods from start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 16:
        raise MeasurementError(f"harmonic: {len(t)} samples, too few or of unequal length")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise MeasurementError("harmonic: the record holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("harmonic: time does not rise monotonically")
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise MeasurementError(f"harmonic: frequency {frequency} or period count {periods} is not usable")
    period = periods / frequency
    stop = start + period
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise MeasurementError(f"harmonic: window {start:.4e} to {stop:.4e} s lies outside the record "
                               f"{t[0]:.4e} to {t[-1]:.4e} s")
    inside = np.count_nonzero((t >= start) & (t <= stop))
    if inside < 16:
        raise MeasurementError(f"harmonic: only {inside} samples in the window")

    # Uniform resample, then a rectangle-rule DFT bin, which is exact for a periodic record
    grid = start + period * np.arange(RESAMPLE) / RESAMPLE
    samples = np.interp(grid, t, v)
    phasor = np.exp(-2j * np.pi * periods * np.arange(RESAMPLE) / RESAMPLE)
    return float(2 * abs(np.sum(samples * phasor)) / RESAMPLE)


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
