from dataclasses import dataclass
from pathlib import Path

import numpy as np

PHASES = ("clk0", "clk90", "clk180", "clk270")
PAIRS = tuple(zip(PHASES, PHASES[1:] + PHASES[:1]))
MIN_CYCLES = 3
MIN_ROWS = 10
CYCLE_SPREAD = 0.2    # largest departure of one cycle from the median period in a duty reading


class MeasurementError(Exception):
    pass


@dataclass
class Quadrature:
    spacing_deg: dict     # "clk0-clk90" etc, circular mean over cycles
    phase_deg: dict       # each output after clk0, circular mean over cycles
    error_deg: float      # worst |spacing - 90| over pairs and cycles
    period: float         # mean clk0 period in seconds
    cycles: int


# TABLE INPUT

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path, columns, min_rows=MIN_ROWS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # ngspice ends every row with a newline, so a missing one means the file was cut mid-row
    if not text.endswith("\n"):
        raise MeasurementError(f"{path}:{lines[-1][0]}: last row has no line end, the file looks cut short")

    # header
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasurementError(f"{path}: first line holds numbers, not vector names (set wr_vecnames)")
    if names[0].lower() != "time":
        raise MeasurementError(f"{path}: first column is '{names[0]}', a transient table starts with time")
    lowered = [name.lower() for name in names]
    if len(set(lowered)) != len(lowered):
        raise MeasurementError(f"{path}: repeated column names in '{' '.join(names)}' (set wr_singlescale)")
    index = {name: position for position, name in enumerate(lowered)}
    missing = [column for column in columns if column.lower() not in index]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} among '{' '.join(names)}'")

    # rows
    rows = lines[1:]
    if not rows:
        raise MeasurementError(f"{path}: header only, no data rows")
    data = np.empty((len(rows), len(names)))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise MeasurementError(f"{path}:{number}: '{bad}' is not a number") from None

    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise MeasurementError(f"{path}:{rows[row][0]}: {names[column]} is {rows[row][1][column]}")
    if len(rows) < min_rows:
        raise MeasurementError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    time = data[:, 0]
    stalled = np.flatnonzero(np.diff(time) < 0)
    if len(stalled):
        row = stalled[0] + 1
        raise MeasurementError(
            f"{path}:{rows[row][0]}: time {time[row]:.6g} does not increase (previous row {time[row - 1]:.6g})")

    # At a sharp edge ngspice can take a step shorter than the printed time resolves, so a row whose time
    # repeats the one before is dropped
    kept = np.concatenate([[True], np.diff(time) > 0])
    if kept.sum() < min_rows:
        raise MeasurementError(f"{path}: {kept.sum()} data rows with distinct times, at least {min_rows} needed")
    return time[kept].copy(), {column: data[kept, index[column.lower()]].copy() for column in columns}


# EDGES

def _wave(t, v, name="waveform"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"{name}: {v.shape} samples against {t.shape} time points")
    if len(t) < 2:
        raise MeasurementError(f"{name}: fewer than 2 samples")
    return t, v


def crossings(t, v, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _wave(t, v)

    below = v < level
    if edge == "rise":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    else:
        index = np.flatnonzero(~below[:-1] & below[1:])

    before, after = v[index], v[index + 1]
    return t[index] + (level - before) / (after - before) * (t[index + 1] - t[index])


def _rising(t, v, level, name):
    t, v = _wave(t, v, name)
    edges = crossings(t, v, level, "rise")
    if len(edges) == 0:
        raise MeasurementError(f"{name} never rises through {level:.4g} V")
    return edges


def _circular_mean(cycles):
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(cycles))))
    mean = (angle / (2 * np.pi)) % 1.0
    return 0.0 if mean > 1.0 - 1e-12 else mean


# QUADRATURE

def _cycle_position(reference, times):
    # Position in clk0 cycles, linear within each cycle and extended past the ends with the end periods.
    count = np.arange(len(reference), dtype=float)
    position = np.interp(times, reference, count)
    early = times < reference[0]
    late = times > reference[-1]
    position[early] = (times[early] - reference[0]) / (reference[1] - reference[0])
    position[late] = count[-1] + (times[late] - reference[-1]) / (reference[-1] - reference[-2])
    return position


def quadrature(t, waves, level):
    missing = [name for name in PHASES if name not in waves]
    if missing:
        raise MeasurementError(f"no waveform for {', '.join(missing)}")
    edges = {name: _rising(t, waves[name], level, name) for name in PHASES}

    reference = edges["clk0"]
    whole = len(reference) - 1
    if whole < MIN_CYCLES:
        raise MeasurementError(f"clk0 holds {max(whole, 0)} whole cycles, at least {MIN_CYCLES} needed")

    # Cycle numbers are counted from each output's own mean phase, half a cycle away from its edges.
    # A fixed boundary would split an output whose edges sit on it (an inverted phase lands on clk0).
    phase = {}
    for name in PHASES:
        position = _cycle_position(reference, edges[name])
        centre = _circular_mean(position)
        cycle = np.round(position - centre).astype(int)
        step = np.diff(cycle)
        if len(step) == 0 or (step != 1).any():
            where = edges[name][1:][step != 1][0] if len(step) else edges[name][0]
            raise MeasurementError(
                f"{name} does not rise exactly once per clk0 cycle (near {where:.6g} s, "
                f"{len(edges[name])} rising edges against {len(reference)} on clk0)")
        if cycle[0] > 1 or cycle[-1] < whole - 2:
            raise MeasurementError(
                f"{name} rises in clk0 cycles {cycle[0]} to {cycle[-1]} only, the record holds 0 to {whole - 1}")
        keep = (cycle >= 0) & (cycle <= whole - 1)
        phase[name] = dict(zip(cycle[keep], position[keep] - cycle[keep]))

    # whole cycles seen by every output
    common = sorted(set.intersection(*(set(table) for table in phase.values())))
    if len(common) < MIN_CYCLES:
        raise MeasurementError(f"{len(common)} whole cycles hold an edge of every output, at least {MIN_CYCLES} needed")

    spacing = {}
    worst = 0.0
    for earlier, later in PAIRS:
        delay = np.array([(phase[later][cycle] - phase[earlier][cycle]) % 1.0 for cycle in common])
        error = np.abs((delay * 360.0 - 90.0 + 180.0) % 360.0 - 180.0)
        worst = max(worst, float(error.max()))
        spacing[f"{earlier}-{later}"] = 360.0 * _circular_mean(delay)

    return Quadrature(
        spacing_deg=spacing,
        phase_deg={name: 360.0 * _circular_mean(list(phase[name].values())) for name in PHASES},
        error_deg=worst,
        period=float((reference[-1] - reference[0]) / whole),
        cycles=len(common),
    )


# DUTY CYCLE

def duty(t, v, level, name="waveform"):
    rises = _rising(t, v, level, name)
    falls = crossings(t, v, level, "fall")
    whole = len(rises) - 1
    if whole < MIN_CYCLES:
        raise MeasurementError(f"{name} holds {max(whole, 0)} whole cycles, at least {MIN_CYCLES} needed")

    # Crossings of one level always alternate, so a glitch shows as an extra pair that splits a cycle
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    periods = np.diff(rises)
    spread = np.abs(periods / np.median(periods) - 1.0)
    if np.any(spread > CYCLE_SPREAD):
        cycle = int(np.argmax(spread))
        raise MeasurementError(f"{name}: the cycle from {rises[cycle]:.4e} s lasts {periods[cycle]:.4e} s against a "
                               f"median of {np.median(periods):.4e} s, so a pair of crossings is extra or missing")

    high = falls - rises[:-1]
    return 100.0 * float(np.mean(high / periods))


def duty_error_pct(t, waves, level):
    if not waves:
        raise MeasurementError("no waveforms given")
    return max(abs(duty(t, wave, level, name) - 50.0) for name, wave in waves.items())


# REFERENCE TO FEEDBACK

def edge_offsets(t, ref, fb, level, fb_level=None):
    ref_edges = _rising(t, ref, level, "ref")
    fb_edges = _rising(t, fb, level if fb_level is None else fb_level, "fb")
    if len(ref_edges) < 2:
        raise MeasurementError("ref rises once, its period is unknown")
    period = float(np.median(np.diff(ref_edges)))

    # ref edges closer than half a period to either end of the record have no full window
    t = np.asarray(t, dtype=float)
    judged = ref_edges[(ref_edges - period / 2 >= t[0]) & (ref_edges + period / 2 <= t[-1])]
    if len(judged) == 0:
        raise MeasurementError("no ref edge lies half a period inside the record")

    first = np.searchsorted(fb_edges, judged - period / 2, side="left")
    last = np.searchsorted(fb_edges, judged + period / 2, side="left")
    count = last - first
    if (count != 1).any():
        which = int(np.flatnonzero(count != 1)[0])
        raise MeasurementError(
            f"fb rises {count[which]} times within half a ref period of the ref edge at {judged[which]:.6g} s")
    return fb_edges[first] - judged


def window_drift(offsets, window):
    """Move of the mean edge offset from the window before the last to the last, signed."""
    offsets = np.asarray(offsets, dtype=float)
    if window < 1:
        raise MeasurementError(f"a window of {window} cycles")
    if len(offsets) < 2 * window:
        raise MeasurementError(f"{len(offsets)} edge offsets, two windows need {2 * window}")
    if not np.isfinite(offsets[-2 * window:]).all():
        raise MeasurementError("an edge offset in the last two windows is not a number")
    return float(np.mean(offsets[-window:]) - np.mean(offsets[-2 * window:-window]))
