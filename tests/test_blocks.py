import numpy
import pytest

from sampling_clock import blocks


def admittance(frequency, r, c1, c2):
    s = 2j * numpy.pi * frequency
    return s * c2 + s * c1 / (1 + s * r * c1)


# FILTER FIT
@pytest.mark.parametrize("r, c1, c2", [(10e3, 45e-12, 0.77e-12), (1e3, 45e-12, 0.77e-12), (20e3, 20e-12, 2.5e-12)])
def test_filter_fit_recovers_the_network(r, c1, c2):
    frequency = numpy.geomspace(100, 1e9, 141)
    fitted = blocks.filter_fit(frequency, admittance(frequency, r, c1, c2))
    assert fitted == pytest.approx((r, c1, c2), rel=1e-4)


def test_filter_fit_refuses_another_network():
    frequency = numpy.geomspace(100, 1e9, 141)
    s = 2j * numpy.pi * frequency
    parallel = 1 / 10e3 + s * 45e-12
    with pytest.raises(blocks.BlockError):
        blocks.filter_fit(frequency, parallel)


def test_sweep_table_read_and_refused(tmp_path):
    path = tmp_path / "sweep.txt"
    rows = "\n".join(f"{f:.6e} {f * 1e-9:.6e} {-f * 1e-9:.6e}" for f in numpy.geomspace(100, 1e9, 20))
    path.write_text(" frequency a b\n" + rows + "\n")
    frequency, columns = blocks.read_sweep(path, ["a", "b"])
    assert frequency[0] == pytest.approx(100) and columns["b"][-1] == pytest.approx(-1)
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, ["c"])
    path.write_text(" frequency a b\n1e2 x 3\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(path, ["a"])
    with pytest.raises(blocks.BlockError):
        blocks.read_sweep(tmp_path / "missing.txt", ["a"])


# PUMP RANGE
def test_working_range_stops_at_the_first_weak_level_either_side():
    levels = [0.2, 0.4, 0.8, 1.2, 1.4, 1.6]
    up = [300e-6, 500e-6, 500e-6, 500e-6, 450e-6, 350e-6]
    down = [500e-6, 500e-6, 500e-6, 480e-6, 420e-6, 500e-6]
    assert blocks.working_range(levels, up, down, 0.9) == (0.4, 1.4)
    assert blocks.working_range(levels, down, up, 0.9) == (0.4, 1.4)


def test_working_range_refuses_a_dead_pump_at_the_preset():
    levels = [0.4, 0.9, 1.4]
    with pytest.raises(blocks.BlockError):
        blocks.working_range(levels, [500e-6, 100e-6, 500e-6], [500e-6] * 3, 0.9)


# EDGES
def square(times, period, delay, high=1.5):
    return numpy.where(((times - delay) / period) % 1 < 0.5, high, 0.0)


def test_divider_delay_adds_every_stage():
    step = 2e-12
    times = numpy.arange(0, 60e-9, step)
    vco_period = 1 / 1.44e9
    stage = [30e-12, 120e-12, 60e-12, 150e-12, 140e-12, 130e-12, 125e-12]
    columns = {"v(vco_p)": numpy.sin(2 * numpy.pi * times / vco_period), "v(vco_n)": -numpy.sin(2 * numpy.pi * times / vco_period)}
    delay = stage[0]
    ring = square(times, 2 * vco_period, delay)
    columns["v(q0)"], columns["v(q180)"] = ring, 1.5 - ring
    periods = [2 * vco_period, 4 * vco_period, 8 * vco_period, 16 * vco_period, 32 * vco_period]
    for node, period, extra in zip(blocks.DIVIDER_NODES, [2 * vco_period] + periods[1:], stage[1:]):
        delay += extra
        columns[node] = square(times, period, delay)
    assert blocks.divider_delay(times, columns) == pytest.approx(sum(stage[:6]), abs=5e-12)


def test_divider_delay_needs_an_fb_edge():
    times = numpy.arange(0, 5e-9, 2e-12)
    columns = {name: numpy.zeros_like(times) for name in ("v(vco_p)", "v(vco_n)", "v(q0)", "v(q180)", *blocks.DIVIDER_NODES)}
    with pytest.raises(blocks.BlockError):
        blocks.divider_delay(times, columns)


def test_window_frequency_counts_edges_and_refuses_too_few():
    edges = numpy.arange(0, 100e-9, 1 / 1.44e9)
    assert blocks.window_frequency(edges, 20e-9, 40e-9) == pytest.approx(1.44e9, rel=1e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_frequency(edges, 20e-9, 21e-9)


# PORTS
def test_instance_connects_ports_by_name(tmp_path):
    netlist = tmp_path / "pfd.spice"
    netlist.write_text("* cell\n.subckt pfd VDD VSS ref fb loop_en\n+ up upb dn dnb\n.ends\n")
    cells = f".include {netlist}\n"
    nets = {"VDD": "VDD", "VSS": "0", "ref": "r", "fb": "f", "loop_en": "en", "up": "u", "upb": "ub", "dn": "d", "dnb": "db"}
    assert blocks.instance(cells, "X1", "pfd", nets) == "X1 VDD 0 r f en u ub d db pfd"
    del nets["loop_en"]
    with pytest.raises(blocks.BlockError):
        blocks.instance(cells, "X1", "pfd", nets)
    with pytest.raises(blocks.BlockError):
        blocks.instance(cells, "X1", "cp", nets)


# LOADED VCTRL
def test_window_mean_weights_samples_by_time():
    times = numpy.concatenate((numpy.linspace(0, 5e-9, 500, endpoint=False), numpy.linspace(5e-9, 10e-9, 6)))
    values = numpy.where(times < 5e-9, 0.0, 1.0)
    assert blocks.window_mean(times, values, 0.0, 10e-9) == pytest.approx(0.5, abs=0.02)
    assert blocks.window_mean(times, values, 6e-9, 9e-9) == pytest.approx(1.0)


def test_window_mean_refuses_a_short_or_garbled_waveform():
    times = numpy.linspace(0, 10e-9, 101)
    values = numpy.ones_like(times)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(times, values, 5e-9, 12e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(times, values[:-1], 0.0, 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(times, numpy.where(times > 4e-9, numpy.nan, 1.0), 0.0, 5e-9)
    with pytest.raises(blocks.BlockError):
        blocks.window_mean(times[::-1], values, 0.0, 5e-9)


def tank(times, frequency, chirp=0.0):
    return numpy.sin(2 * numpy.pi * (frequency * times + chirp * times ** 2 / 2))


def test_preset_reading_gives_frequency_and_mean_vctrl():
    times = numpy.arange(0, 60.5e-9, 1 / (50 * 1.44e9))
    ripple = 0.8897 + 0.04 * numpy.sin(2 * numpy.pi * 2 * 1.4539e9 * times)
    frequency, vctrl = blocks.preset_reading(times, tank(times, 1.4539e9), ripple, 60e-9)
    assert frequency == pytest.approx(1.4539e9, rel=2e-5)
    assert vctrl == pytest.approx(0.8897, abs=2e-3)


def test_preset_reading_refuses_a_moving_or_dead_tank():
    times = numpy.arange(0, 60.5e-9, 1 / (50 * 1.44e9))
    vctrl = numpy.full_like(times, 0.89)
    # 0.15 MHz over the last 10 ns window is refused, 0.03 MHz is read
    with pytest.raises(blocks.BlockError):
        blocks.preset_reading(times, tank(times, 1.4539e9, chirp=1.5e13), vctrl, 60e-9)
    assert blocks.preset_reading(times, tank(times, 1.4539e9, chirp=3e12), vctrl, 60e-9)[0] > 1.4539e9
    with pytest.raises(blocks.BlockError):
        blocks.preset_reading(times, numpy.zeros_like(times), vctrl, 60e-9)


def test_loaded_curve_moves_every_point_by_the_loaded_offset():
    points = {0.887: 1450.8e6, 0.687: 1435.2e6, 0.907: 1452.6e6}
    voltage, frequency, shift = blocks.loaded_curve(points, 1453.9e6, 0.8897)
    assert voltage == [0.687, 0.887, 0.907]
    assert shift == pytest.approx(1453.9e6 - 1451.043e6, abs=1e3)
    assert frequency == pytest.approx([1435.2e6 + shift, 1450.8e6 + shift, 1452.6e6 + shift])
    assert blocks.loaded_curve(points, 1449.0e6, 0.887)[2] == pytest.approx(-1.8e6)
    with pytest.raises(blocks.BlockError):
        blocks.loaded_curve(points, 1453.9e6, 0.95)


# VARACTOR LAG
def lagged_edges(before_hz, after_hz, fast_ratio, lag, step_time, stop):
    """Rising edges of a tank whose frequency steps at step_time, a share at once and the rest with the lag."""
    times = numpy.linspace(0, stop, 400001)
    since = numpy.maximum(times - step_time, 0.0)
    slow = (1 - fast_ratio) * (after_hz - before_hz)
    cycles = before_hz * times + (after_hz - before_hz) * since - slow * lag * (1 - numpy.exp(-since / lag))
    return numpy.interp(numpy.arange(numpy.ceil(cycles[0]), cycles[-1]), cycles, times)


@pytest.mark.parametrize("fast_ratio, lag", [(0.853, 22.5e-9), (0.912, 40e-9), (1.1, 15e-9)])
def test_lag_fit_recovers_the_share_and_time_constant(fast_ratio, lag):
    edges = lagged_edges(1436.75e6, 1438.25e6, fast_ratio, lag, 200e-9, 300e-9)
    ratio, fitted, settled = blocks.lag_fit(edges, 200e-9, 295e-9, 1436.75e6)
    assert ratio == pytest.approx(fast_ratio, abs=0.003)
    assert fitted == pytest.approx(lag, rel=0.03)
    assert settled == pytest.approx(1438.25e6, abs=2e3)


def test_lag_fit_sees_a_falling_step_the_same_way():
    edges = lagged_edges(1438.25e6, 1436.75e6, 0.85, 25e-9, 200e-9, 300e-9)
    ratio, lag, _ = blocks.lag_fit(edges, 200e-9, 295e-9, 1438.25e6)
    assert ratio == pytest.approx(0.85, abs=0.003) and lag == pytest.approx(25e-9, rel=0.03)


def test_lag_fit_refuses_a_flat_or_short_record():
    flat = numpy.arange(0, 300e-9, 1 / 1.44e9)
    with pytest.raises(blocks.BlockError):
        blocks.lag_fit(flat, 200e-9, 295e-9, 1.44e9)
    with pytest.raises(blocks.BlockError):
        blocks.lag_fit(flat[:300], 200e-9, 295e-9, 1.44e9)


def test_charge_lag_reads_the_fast_share_through_ripple_and_leak():
    times = numpy.arange(0, 300e-9, 1 / (50 * 1.44e9))
    edges = numpy.arange(0, 300e-9, 1 / 1.44e9) + 0.1e-12
    since = numpy.maximum(times - 200e-9, 0.0)
    step = -20e-3 * 2.9e-12 * (1 - 0.15 * numpy.exp(-since / 25e-9)) * (times > 200e-9)
    charge = step - 2e-8 * times + 5e-15 * numpy.sin(2 * numpy.pi * 2.88e9 * times)
    assert blocks.charge_lag(times, charge, edges, 200e-9, 295e-9, 25e-9, (110e-9, 199e-9)) == pytest.approx(0.85, abs=0.005)
    with pytest.raises(blocks.BlockError):
        blocks.charge_lag(times, charge, edges, 200e-9, 295e-9, 25e-9, (195e-9, 199e-9))


def test_settle_points_take_out_the_lag_left_in_each_slot():
    settled = [1438.0e6, 1425.0e6, 1433.0e6, 1441.0e6, 1449.0e6]
    ratio, lag, slot = 0.85, 25e-9, 40e-9
    step_times = [0.0] + [100e-9 + index * slot for index in range(4)]
    windows = [(90e-9, 100e-9)] + [(100e-9 + (index + 1) * slot - 10e-9, 100e-9 + (index + 1) * slot) for index in range(4)]
    readings = [settled[0]]
    for index in range(1, 5):
        start, stop = windows[index]
        grid = numpy.linspace(start, stop, 2001)
        value = settled[index] - sum((1 - ratio) * (settled[step] - settled[step - 1]) * numpy.exp(-(grid - step_times[step]) / lag)
                                     for step in range(1, index + 1))
        readings.append(float(numpy.mean(value)))
    assert abs(readings[1] - settled[1]) > 0.4e6
    assert blocks.settle_points(readings, step_times, windows, ratio, lag) == pytest.approx(settled, abs=2e3)
    assert blocks.settle_points(readings, step_times, windows, 1.0, lag) == pytest.approx(readings)


def test_cycle_means_remove_the_ripple():
    times = numpy.linspace(0, 20e-9, 20001)
    edges = numpy.arange(0.3e-9, 20e-9, 1 / 1.44e9)
    middle, mean = blocks.cycle_means(times, 0.9 + 0.04 * numpy.sin(2 * numpy.pi * 1.44e9 * (times - 0.3e-9)), edges)
    assert mean == pytest.approx(numpy.full(len(edges) - 1, 0.9), abs=1e-5)
    assert middle[0] == pytest.approx(0.3e-9 + 0.5 / 1.44e9)


def lock_run_charge(capacitances, levels, ratio, lag, leak=-9e-8, start_v=0.826, first_slot=60e-9, slot=30e-9):
    """Source charge of a lock run's slots: each step's charge is drawn a share at once and the rest with the lag,
    on a leak line and the tank's ripple."""
    lengths = [first_slot] + [slot] * (len(levels) - 1)
    ends = [350e-9] + [350e-9 + float(value) for value in numpy.cumsum(lengths)]
    step_times = [250.5e-9] + [end - length + 0.5e-9 for end, length in zip(ends[1:], lengths)]
    volts = [start_v] + list(levels)
    times = numpy.arange(0, ends[-1] + 1e-9, 1 / (50 * 1.44e9))
    drawn = numpy.zeros_like(times)
    for index in range(1, len(volts)):
        since = numpy.maximum(times - step_times[index], 0.0)
        step = capacitances[index - 1] * (volts[index] - volts[index - 1])
        drawn += step * (1 - (1 - ratio) * numpy.exp(-since / lag)) * (times > step_times[index])
    charge = -drawn + leak * times + 5e-15 * numpy.sin(2 * numpy.pi * 2.88e9 * times)
    return times, charge, step_times, ends


def test_varactor_charge_takes_out_the_leak_and_the_lag_left_in_each_slot():
    levels = [0.582, 0.733, 0.884, 1.034, 1.185]
    capacitances = [2.9e-12, 3.05e-12, 2.75e-12, 2.46e-12, 2.17e-12]
    times, charge, step_times, ends = lock_run_charge(capacitances, levels, 0.85, 26.5e-9)
    drawn = blocks.varactor_charge(times, charge, -9e-8, 230e-9, step_times, ends, 0.85, 26.5e-9)
    expected = numpy.cumsum([0.0] + [c * (high - low) for c, low, high in zip(capacitances, [0.826] + levels, levels)])
    assert drawn == pytest.approx(list(expected), abs=1.5e-15)
    segment = (drawn[2] - drawn[1]) / (levels[1] - levels[0])
    assert segment == pytest.approx(3.05e-12, rel=0.01)

    # Read as if every step were drawn at once, the tails left in the slots show between their last two windows
    with pytest.raises(blocks.BlockError, match="still moves"):
        blocks.varactor_charge(times, charge, -9e-8, 230e-9, step_times, ends, 1.0, 26.5e-9)


def test_varactor_charge_refuses_a_slot_still_moving():
    levels = [0.582, 0.733, 0.884, 1.034, 1.185]
    times, charge, step_times, ends = lock_run_charge([2.9e-12] * 5, levels, 0.6, 80e-9)
    with pytest.raises(blocks.BlockError, match="still moves"):
        blocks.varactor_charge(times, charge, -9e-8, 230e-9, step_times, ends, 0.85, 26.5e-9)


# LOCK RANGE SEARCH
def bisection(inside, locked, free):
    for _ in range(blocks.LOCK_STEPS):
        frequency = (locked + free) / 2
        if inside(frequency):
            locked = frequency
        else:
            free = frequency
    return locked, free


@pytest.mark.parametrize("low", [0.3e9, 0.5e9, 0.7e9, 0.95e9, 1.2e9, 1.3e9])
@pytest.mark.parametrize("high", [1.6e9, 2.0e9, 2.5e9, 3.0e9])
def test_lock_search_gives_the_bisection_answer(monkeypatch, low, high):
    tried = []

    def locked_run(runs, frequency, trim, name, **options):
        tried.append((name, frequency, options))
        return low <= frequency <= high, None, None

    monkeypatch.setattr(blocks, "locked_run", locked_run)
    monkeypatch.setattr(blocks, "divider_delay", lambda times, columns: 3e-9)
    found = blocks.lock_runs(None, 7)

    inside = lambda frequency: low <= frequency <= high
    low_locked, low_free = bisection(inside, 1.44e9, 0.4e9)
    high_locked, high_free = bisection(inside, 1.44e9, 3.2e9)
    assert found["lock_low_hz"] == low_locked
    assert found["lock_high_hz"] == high_locked
    assert found["lock_resolution_hz"] == max(low_locked - low_free, high_free - high_locked)
    assert found["divider_delay_s"] == 3e-9

    # Only the 1.44 GHz run keeps the divider and the finer step, and a ring that locks far down needs one low run
    assert tried[0][2] == {"cycles": 36}
    assert all(options == {"divider": False, "steps": blocks.LOCK_SEARCH_STEPS} for _, _, options in tried[1:])
    low_runs = [name for name, _, _ in tried if name.startswith("lock_low")]
    assert len(low_runs) == (1 if low < 0.66e9 else 2 if low < 0.92e9 else 3)
    assert len(tried) == 1 + len(low_runs) + blocks.LOCK_STEPS


def test_lock_search_fails_without_lock_at_1440(monkeypatch):
    monkeypatch.setattr(blocks, "locked_run", lambda *arguments, **options: (False, None, None))
    with pytest.raises(blocks.BlockError, match="does not lock"):
        blocks.lock_runs(None, 7)


# RING RUNS
def test_ring_runs_after_the_first_last_seven_periods_of_the_code_before(monkeypatch, tmp_path):
    runs = blocks.Runs("* header", "", 1.8, tmp_path)
    decks = []

    def simulate(name, text):
        decks.append(text)
        return "".join(f"ring_{code} = {400e6 + 40e6 * code}\n" for code in (0, 3, 6))

    monkeypatch.setattr(blocks, "ring_body", lambda runs, injection: [])
    monkeypatch.setattr(runs, "simulate", simulate)
    floor = lambda code: 5e-9 + 7 / blocks.ring_floor_hz(code)
    found = blocks.ring_runs(runs, (0, 3, 6), run=floor, settle=5e-9, largest=25e-12, rising=True)
    assert found == [400e6, 520e6, 640e6]

    lines = decks[0].splitlines()
    runs_at = [index for index, line in enumerate(lines) if line.startswith("tran 1p $&length 5.0000e-09 2.5000e-11")]
    assert len(runs_at) == 3
    assert f"let length = {floor(0):.4e}" in lines[:runs_at[0]]
    for code, earlier, start, stop in ((3, 0, runs_at[0], runs_at[1]), (6, 3, runs_at[1], runs_at[2])):
        block = lines[start:stop]
        assert f"let length = {floor(code):.4e}" in block
        assert f"if ring_{earlier} > {7 / (floor(code) - 5e-9):.6e}" in block
        assert f"  let length = 5.0000e-09 + 7 / ring_{earlier}" in block
