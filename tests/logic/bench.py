import functools
import json
import os

import cocotb
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from tests.logic import corners, edges
from tests.logic.plant import OUTPUTS, REF_PERIOD_PS, WINDOW_PS, Plant

US = 1_000_000    # ps
LOCK_LIMIT_US = 40
RELOCK_LIMIT_US = 45

# Register map
CTRL, BAND, TRIM, COUNT, STATUS, CAUSE, CALTOL, LOCKTOL, SLIPS = range(9)
CAUSE_ORDER, CAUSE_TRIM, CAUSE_CALTOL, CAUSE_TIME_OUT, CAUSE_LOSS = range(1, 6)


# CASE RECORDS
def record(name, result, message, notes, condition, expected):
    path = os.environ.get("LOGIC_RESULTS")
    if path:
        entry = {"case": name, "result": result, "message": message, "notes": notes,
                 "condition": condition, "expected": expected}
        with open(path, "a") as file:
            file.write(json.dumps(entry) + "\n")


def case(condition, expected):
    """A failed check records a failure. Anything else that goes wrong records a crash, which voids the run."""
    def decorate(body):
        @functools.wraps(body)
        async def wrapper(dut):
            notes = {}
            try:
                await body(dut, notes)
            except AssertionError as error:
                record(body.__name__, "fail", str(error), notes, condition, expected)
                raise
            except BaseException as error:
                record(body.__name__, "crash", f"{type(error).__name__}: {error}", notes, condition, expected)
                raise
            record(body.__name__, "pass", "", notes, condition, expected)
        return cocotb.test()(wrapper)
    return decorate


# HELPERS
def now_ps():
    return int(get_sim_time("ps"))


def known(dut):
    return {name: getattr(dut, name).value for name in OUTPUTS}


def assert_known(dut, when):
    bad = {name: str(value) for name, value in known(dut).items() if not value.is_resolvable}
    assert not bad, f"unknown outputs {when}: {bad}"


async def power_up(dut, params, ref_running=True, hold_ns=200):
    """Reset asserted, plant started, reset released. Returns the plant and the release time."""
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.ref_clk.value = 0
    dut.fb.value = 0
    await Timer(10, "ns")
    plant = Plant(dut, params, ref_running=ref_running)
    cocotb.start_soon(plant.run())
    await Timer(hold_ns, "ns")
    dut.rst_n.value = 1
    return plant, now_ps()


async def run_until(dut, condition, limit_ps, poll_ns=200):
    """Time at which condition() first holds, polled, or None at the limit."""
    while now_ps() < limit_ps:
        await Timer(poll_ns, "ns")
        if condition():
            return now_ps()
    return None


def high(signal):
    return signal.value.is_resolvable and int(signal.value) == 1


async def write_register(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    dut.reg_we.value = 1
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    dut.reg_addr.value = address
    await Timer(1, "ns")
    value = dut.reg_rdata.value
    assert value.is_resolvable, f"register {address} reads {value}"
    return int(value)


# CHECKS
def check_no_unknown(plant):
    assert not plant.unknown, f"unknown outputs after reset, first {plant.unknown[0]}"


def check_clean_lock(plant, end, label):
    """Over the last 128 reference cycles: as many fb edges as ref edges, every one within the 1 ns window."""
    start = end - 128 * REF_PERIOD_PS
    ref, fb = plant.edge_counts(start, end)
    assert ref >= 127 and fb == ref, f"{label}: {fb} fb edges against {ref} ref edges in the last window"
    worst = edges.worst_offset(plant.offsets(start, end))
    assert abs(worst) <= WINDOW_PS, f"{label}: fb edge {worst} ps from ref in the last window"
    return worst


def check_locked_only_in_lock(plant, start, end):
    """locked is never high while the true fb edges lie outside the window, one sample of latency allowed."""
    previous = 0
    for time, values in plant.samples:
        if not start <= time <= end:
            continue
        if values["locked"] == 1 and previous == 1:
            offsets = plant.offsets(time - REF_PERIOD_PS, time)
            bad = [offset for offset in offsets if offset is None or abs(offset) > WINDOW_PS]
            assert not bad, f"locked high at {time / US:.2f} us with fb {bad[0]} ps from ref"
        previous = values["locked"]


def check_never_locked(plant):
    rise = plant.first("locked", 1)
    assert rise is None, f"locked rose at {rise / US:.2f} us"


async def cold_start(dut, notes, params, limit_us=LOCK_LIMIT_US):
    plant, release = await power_up(dut, params)
    locked_at = await run_until(dut, lambda: high(dut.locked), release + (limit_us + 10) * US)
    assert locked_at is not None, f"not locked {limit_us + 10} us after reset (cal_fail {dut.cal_fail.value})"
    await Timer(4, "us")
    end = now_ps()
    lock_us = (plant.first("locked", 1, release) - release) / US
    notes.update(lock_us=round(lock_us, 2), band=plant.last("band"), trim=plant.last("trim"))
    notes["worst_offset_ps"] = check_clean_lock(plant, end, "cold start")
    check_locked_only_in_lock(plant, release, end)
    check_no_unknown(plant)
    assert plant.first("cal_fail", 1) is None, "cal_fail set"
    assert lock_us <= limit_us, f"locked {lock_us:.2f} us after reset, limit {limit_us}"
    return plant, release


async def failing_part(dut, notes, params, cause, limit_us=160, vco_dead=False, fb_dead_with_vco=False):
    """A part that cannot lock at 1.44 GHz: cal_fail with its cause, and locked never high."""
    plant, release = await power_up(dut, params)
    plant.vco_dead = vco_dead
    plant.fb_dead_with_vco = fb_dead_with_vco
    failed_at = await run_until(dut, lambda: high(dut.cal_fail), release + limit_us * US)
    await Timer(1, "us")
    notes.update(cause=await read_register(dut, CAUSE) & 7)
    assert failed_at is not None, f"no cal_fail within {limit_us} us"
    notes.update(cal_fail_us=round((failed_at - release) / US, 2))
    assert notes["cause"] == cause, f"cause {notes['cause']}, expected {cause}"
    check_never_locked(plant)
    check_no_unknown(plant)
    assert plant.last("vco_en") == 0 and plant.last("loop_en") == 0, "enables still high after cal_fail"
    return plant


# RESET
@case("reset with ``ref`` and ``fb`` running",
      "no unknown output, reset values")
async def reset_with_ref_running(dut, notes):
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    await Timer(1, "ns")
    assert_known(dut, "1 ns into reset")
    plant, release = await power_up(dut, corners.corner_params("tt")[0], hold_ns=1000)
    await Timer(5, "us")
    check_no_unknown(plant)
    values = {address: await read_register(dut, address) for address in range(16)}
    notes["registers"] = values
    expected = {CTRL: 0x01, BAND: 0x30 | plant.last("band"), CALTOL: 3, LOCKTOL: 2, SLIPS: 0}
    wrong = {address: values[address] for address, value in expected.items() if values[address] != value}
    assert not wrong, f"reset values wrong: {wrong}"


@case("``ref`` held low through and after reset, ``fb`` running",
      "no unknown output, both enables low")
async def reset_with_ref_still(dut, notes):
    dut.rst_n.value = 0
    dut.reg_addr.value = STATUS
    dut.ref_clk.value = 0
    dut.fb.value = 0
    await Timer(1, "ns")
    assert_known(dut, "with ref and fb still")
    plant, release = await power_up(dut, corners.corner_params("tt")[0], ref_running=False, hold_ns=1000)
    await Timer(6, "us")
    check_no_unknown(plant)
    assert plant.fb_edges, "fb never ran"
    for name in ("vco_en", "loop_en", "locked", "cal_fail"):
        assert plant.first(name, 1, release) is None, f"{name} rose with ref still"
    assert_known(dut, "6 us after reset with ref still")


# COLD START
@case("fitted tt parameters",
      "lock within 40 us on the band and trim nearest the target, edges within 1 ns")
async def cold_start_tt(dut, notes):
    params, source = corners.corner_params("tt")
    notes["params"] = source
    await cold_start(dut, notes, params)
    assert notes["band"] in corners.expected_bands(params), f"band {notes['band']}"
    assert notes["trim"] in corners.expected_trims(params), f"trim {notes['trim']}"


@case("fitted ss parameters",
      "as tt")
async def cold_start_ss(dut, notes):
    params, source = corners.corner_params("ss")
    notes["params"] = source
    await cold_start(dut, notes, params)
    assert notes["band"] in corners.expected_bands(params), f"band {notes['band']}"
    assert notes["trim"] in corners.expected_trims(params), f"trim {notes['trim']}"


@case("fitted ff parameters",
      "as tt")
async def cold_start_ff(dut, notes):
    params, source = corners.corner_params("ff")
    notes["params"] = source
    await cold_start(dut, notes, params)
    assert notes["band"] in corners.expected_bands(params), f"band {notes['band']}"
    assert notes["trim"] in corners.expected_trims(params), f"trim {notes['trim']}"


# PARTS THAT MUST FAIL
@case("every band 30 % fast",
      "``cal_fail`` with cause 3, never locked")
async def bands_all_high(dut, notes):
    params = corners.shifted(corners.corner_params("tt")[0], scale=1.3)
    await failing_part(dut, notes, params, CAUSE_CALTOL)


@case("every band 30 % slow",
      "``cal_fail`` with cause 3, never locked")
async def bands_all_low(dut, notes):
    params = corners.shifted(corners.corner_params("tt")[0], scale=0.7)
    await failing_part(dut, notes, params, CAUSE_CALTOL)


@case("slowest band reads 130 or 131 counts at the preset and bottoms out at 1.445 GHz",
      "two time-outs, ``cal_fail`` with cause 4, never locked")
async def lowest_band_above_target(dut, notes):
    """The slowest band reads 130 or 131 counts at the preset, inside CALTOL, and bottoms out at 1.445 GHz."""
    params = corners.lowest_band_floor(corners.corner_params("tt")[0], 130.6, 1.445e9)
    await failing_part(dut, notes, params, CAUSE_TIME_OUT)


@case("VCO never starts",
      "``cal_fail`` with cause 2, never locked")
async def silent_vco(dut, notes):
    await failing_part(dut, notes, corners.corner_params("tt")[0], CAUSE_TRIM, vco_dead=True)


@case("no ``fb`` edges while ``vco_en`` is high",
      "``cal_fail`` with cause 2, never locked")
async def dead_fb_after_vco_en(dut, notes):
    await failing_part(dut, notes, corners.corner_params("tt")[0], CAUSE_TRIM, fb_dead_with_vco=True)


@case("ILFD lock range 0.5 to 0.9 GHz, so the ring free-runs",
      "``cal_fail`` with cause 2, never locked")
async def free_running_ring(dut, notes):
    params = corners.corner_params("tt")[0]
    params.lock_low_hz, params.lock_high_hz = 0.5e9, 0.9e9
    await failing_part(dut, notes, params, CAUSE_TRIM)


@case("band 3 faster than band 2, which reaches 1.44 GHz only at 1.19 V",
      "``cal_fail`` with cause 1, never locked")
async def band_order_reversed(dut, notes):
    """The search ends on the pair of bands 1 and 2 and never counts band 3 on its own."""
    params = corners.band_order_reversed(corners.corner_params("tt")[0])
    await failing_part(dut, notes, params, CAUSE_ORDER)


@case("band 1 slower than band 2, which is nearest the target",
      "``cal_fail`` with cause 1, never locked")
async def band_order_reversed_below(dut, notes):
    """The search ends on the pair of bands 2 and 3, so band 1 is counted only for the order check."""
    params = corners.corner_params("tt")[0]
    assert corners.nearest_band(params) == 2, "the tt parameters no longer lock on band 2"
    params = corners.band_at_count(params, 1, 127.0)
    await failing_part(dut, notes, params, CAUSE_ORDER)


@case("band 3 at 133 counts above band 2 at 129, band 4 at 125.5, so band 4 reaches 1.44 GHz only at 1.315 V",
      "``cal_fail`` with cause 1, never locked")
async def band_order_reversed_away(dut, notes):
    """The search ends on the pair of bands 3 and 4 and chooses band 4, whose own neighbours are in order."""
    params = corners.corner_params("tt")[0]
    for band, count in ((2, 129.0), (3, 133.0), (4, 125.5)):
        params = corners.band_at_count(params, band, count)
    vctrl, _ = params.lock_point(band=4)
    notes["band_4_vctrl_v"] = round(float(vctrl), 3)
    assert vctrl > 1.2, f"band 4 reaches 1.44 GHz at {vctrl:.3f} V, inside the tuning range"
    await failing_part(dut, notes, params, CAUSE_ORDER)


@case("VCO never starts, and the ring runs at its code 8 frequency on every trim code",
      "``cal_fail`` with cause 2, never locked")
async def silent_vco_fixed_ring(dut, notes):
    """The trim-offset recount cannot move, so only the flat band counts show that the ring ignores the VCO."""
    params = corners.corner_params("tt")[0]
    params.ring_hz = [params.ring_hz[8]] * len(params.ring_hz)
    await failing_part(dut, notes, params, CAUSE_TRIM, vco_dead=True)


@case("no pump current",
      "two time-outs, ``cal_fail`` with cause 4")
async def dead_pump(dut, notes):
    """Calibration passes, but the loop cannot pull the VCO onto 1.44 GHz: two time-outs and cal_fail."""
    params = corners.corner_params("tt")[0]
    params.icp_up_a = params.icp_dn_a = 0.0
    params.pump_up_a = [0.0] * len(params.pump_up_a)
    params.pump_dn_a = [0.0] * len(params.pump_dn_a)
    await failing_part(dut, notes, params, CAUSE_TIME_OUT)


# BAND STEP AND GAIN
async def band_step(dut, notes, fraction, gain):
    params, nearest = corners.band_step_case(corners.corner_params("tt")[0], fraction, gain)
    allowed = {nearest} if fraction < 0.5 else {nearest + 1} if fraction > 0.5 else {nearest, nearest + 1}
    await cold_start(dut, notes, params)
    assert notes["band"] in allowed, f"band {notes['band']}, expected {sorted(allowed)}"


@case("1.44 GHz at 10 % of a band step, VCO gain +20 %",
      "clean lock on the nearer band")
async def band_step_10_gain_high(dut, notes):
    await band_step(dut, notes, 0.1, 1.2)


@case("1.44 GHz at 50 % of a band step, VCO gain +20 %",
      "clean lock on either band")
async def band_step_50_gain_high(dut, notes):
    await band_step(dut, notes, 0.5, 1.2)


@case("1.44 GHz at 90 % of a band step, VCO gain +20 %",
      "clean lock on the nearer band")
async def band_step_90_gain_high(dut, notes):
    await band_step(dut, notes, 0.9, 1.2)


@case("1.44 GHz at 10 % of a band step, VCO gain -20 %",
      "clean lock on the nearer band")
async def band_step_10_gain_low(dut, notes):
    await band_step(dut, notes, 0.1, 0.8)


@case("1.44 GHz at 50 % of a band step, VCO gain -20 %",
      "clean lock on either band")
async def band_step_50_gain_low(dut, notes):
    await band_step(dut, notes, 0.5, 0.8)


@case("1.44 GHz at 90 % of a band step, VCO gain -20 %",
      "clean lock on the nearer band")
async def band_step_90_gain_low(dut, notes):
    await band_step(dut, notes, 0.9, 0.8)


# SLOW VCO START
@case("VCO starts 3 us after ``vco_en``",
      "``cal_fail`` with cause 1 or 3, or a clean lock, never a false lock")
async def slow_vco_start(dut, notes):
    """A VCO that takes 3 us to start may calibrate or fail, but must never lock wrongly."""
    params = corners.corner_params("tt")[0]
    params.vco_start_s = 3e-6
    plant, release = await power_up(dut, params)
    done = await run_until(dut, lambda: high(dut.locked) or high(dut.cal_fail), release + 160 * US)
    assert done is not None, "neither locked nor cal_fail after 160 us"
    await Timer(4, "us")
    end = now_ps()
    notes.update(locked=plant.last("locked"), cal_fail=plant.last("cal_fail"), band=plant.last("band"))
    check_locked_only_in_lock(plant, release, end)
    check_no_unknown(plant)
    if plant.last("locked"):
        check_clean_lock(plant, end, "slow start")
    else:
        notes["cause"] = await read_register(dut, CAUSE) & 7
        assert notes["cause"] in (CAUSE_ORDER, CAUSE_CALTOL), f"cause {notes['cause']}"


# LOSS OF LOCK
def loss_limit_ps(params, trim):
    """Time for a free-running ring to leave the 1 ns window from zero offset, and one window more."""
    error = abs(params.ring_hz[trim] * 16 * REF_PERIOD_PS * 1e-12 / 256 - 1)
    drift = WINDOW_PS / (REF_PERIOD_PS * error) if error > 0 else float("inf")
    return int(min(drift, 1e6) * REF_PERIOD_PS) + 160 * REF_PERIOD_PS


@case("``ref`` stopped for 10 us in lock",
      "``locked`` and ``loop_en`` low within 2 us, clean relock within 45 us")
async def ref_lost_10us(dut, notes):
    params = corners.corner_params("tt")[0]
    plant, _ = await cold_start(dut, notes, params)
    stop = plant.next_ref + 2 * REF_PERIOD_PS
    plant.stop_ref(stop, 10 * US)
    await Timer(stop + 10 * US - now_ps(), "ps")

    dropped = plant.first("locked", 0, stop)
    loop_off = plant.first("loop_en", 0, stop)
    assert dropped is not None and loop_off is not None, "locked or loop_en still high with ref stopped"
    notes.update(locked_low_us=round((dropped - stop) / US, 2), loop_en_low_us=round((loop_off - stop) / US, 2))
    assert dropped - stop <= 2 * US, f"locked fell {(dropped - stop) / US:.2f} us after ref stopped"
    assert loop_off - stop <= 2 * US, f"loop_en fell {(loop_off - stop) / US:.2f} us after ref stopped"

    back = stop + 10 * US
    relocked = await run_until(dut, lambda: high(dut.locked), back + RELOCK_LIMIT_US * US)
    assert relocked is not None, f"no relock within {RELOCK_LIMIT_US} us of ref returning"
    await Timer(4, "us")
    end = now_ps()
    notes["relock_us"] = round((plant.first("locked", 1, back) - back) / US, 2)
    check_clean_lock(plant, end, "relock")
    check_locked_only_in_lock(plant, back, end)
    check_no_unknown(plant)
    assert plant.first("cal_fail", 1) is None, "cal_fail set"
    status = await read_register(dut, STATUS)
    assert status & 0x40, f"STATUS {status:#04x} does not show the lost reference"


@case("three ``ref`` edges dropped after 4200 locked cycles",
      "rerun, clean relock, no failed run")
async def loss_of_lock_rerun(dut, notes):
    """Three ref edges dropped after lock has held 4096 cycles: a rerun and a clean relock, no failed run."""
    params = corners.corner_params("tt")[0]
    plant, _ = await cold_start(dut, notes, params)
    await Timer(4200 * REF_PERIOD_PS, "ps")
    assert high(dut.locked), "lock not held for 4200 cycles"
    gap = plant.next_ref + 2 * REF_PERIOD_PS
    plant.stop_ref(gap, 3 * REF_PERIOD_PS)
    lost = await run_until(dut, lambda: not high(dut.locked), gap + 2 * US, poll_ns=20)
    assert lost is not None, "locked still high 2 us after three missing ref edges"
    notes["loss_detected_ns"] = round((lost - gap) / 1000)
    assert await run_until(dut, lambda: not high(dut.vco_en), gap + 3 * US, poll_ns=20), "no rerun"

    relocked = await run_until(dut, lambda: high(dut.locked), gap + RELOCK_LIMIT_US * US)
    assert relocked is not None, f"no relock within {RELOCK_LIMIT_US} us"
    await Timer(4, "us")
    end = now_ps()
    check_clean_lock(plant, end, "relock")
    check_locked_only_in_lock(plant, gap + 3 * US, end)
    check_no_unknown(plant)
    slips, cause = await read_register(dut, SLIPS), await read_register(dut, CAUSE)
    notes.update(slips=slips, failed_runs=(cause >> 4) & 3)
    assert slips == 1, f"SLIPS reads {slips}"
    assert (cause >> 4) & 3 == 0, "a loss after 4096 locked cycles was counted as a failed run"
    assert plant.first("cal_fail", 1) is None, "cal_fail set"


@case("the same twice, soon after lock",
      "``cal_fail`` with cause 5")
async def early_losses(dut, notes):
    """Two losses of lock, each soon after lock rises, make two failed runs and set cal_fail."""
    params = corners.corner_params("tt")[0]
    plant, _ = await cold_start(dut, notes, params)
    for run in range(2):
        gap = plant.next_ref + 2 * REF_PERIOD_PS
        plant.stop_ref(gap, 3 * REF_PERIOD_PS)
        if run == 0:
            relocked = await run_until(dut, lambda: high(dut.locked), gap + RELOCK_LIMIT_US * US)
            assert relocked is not None and not high(dut.cal_fail), "no relock after the first loss"
            await Timer(2, "us")
    failed = await run_until(dut, lambda: high(dut.cal_fail), now_ps() + 3 * US, poll_ns=20)
    assert failed is not None, "no cal_fail after the second early loss"
    cause = await read_register(dut, CAUSE)
    notes["cause"] = cause & 7
    assert cause & 7 == CAUSE_LOSS, f"cause {cause & 7}"
    assert not high(dut.locked), "locked high with cal_fail"


def glitch_time(plant):
    """Three quarters into the reference cycle two ahead of the plant, where fb is low."""
    return plant.next_ref + 2 * REF_PERIOD_PS + 3 * REF_PERIOD_PS // 4


async def check_lock_held(dut, plant, notes, locked_at, first, second, events):
    """locked held from locked_at through two isolated events, a clean lock after them and no slip or loss left."""
    dropped = plant.first("locked", 0, locked_at)
    assert dropped is None, (f"locked fell at {dropped / US:.2f} us with {events} at {first / US:.2f} and "
                             f"{second / US:.2f} us")
    check_clean_lock(plant, now_ps(), f"after the {events}")
    check_no_unknown(plant)
    slips, status = await read_register(dut, SLIPS), await read_register(dut, STATUS)
    notes.update(slips=slips)
    assert slips == 0 and not status & 0x80, f"SLIPS {slips}, STATUS {status:#04x} after two isolated {events}"
    assert plant.first("cal_fail", 1) is None, "cal_fail set"


@case("one extra ``fb`` pulse in lock, and another 30 us later",
      "``locked`` held throughout, no loss counted")
async def two_glitches_30us(dut, notes):
    params = corners.corner_params("tt")[0]
    plant, _ = await cold_start(dut, notes, params)
    locked_at = plant.first("locked", 1)
    first = glitch_time(plant)
    plant.glitch_fb(first)
    await Timer(first + 30 * US - now_ps() - 3 * REF_PERIOD_PS, "ps")
    second = glitch_time(plant)
    plant.glitch_fb(second)
    notes["glitch_spacing_us"] = round((second - first) / US, 2)
    await Timer(second + 10 * US - now_ps(), "ps")

    await check_lock_held(dut, plant, notes, locked_at, first, second, "pulses")


@case("one ``fb`` edge missing in lock, and another 30 us later",
      "``locked`` held throughout, no loss counted")
async def two_missing_edges_30us(dut, notes):
    params = corners.corner_params("tt")[0]
    plant, _ = await cold_start(dut, notes, params)
    locked_at = plant.first("locked", 1)
    first = plant.next_ref + 2 * REF_PERIOD_PS - REF_PERIOD_PS // 4
    plant.drop_fb(first, REF_PERIOD_PS // 2)
    await Timer(first + 30 * US - now_ps() - 3 * REF_PERIOD_PS, "ps")
    second = plant.next_ref + 2 * REF_PERIOD_PS - REF_PERIOD_PS // 4
    plant.drop_fb(second, REF_PERIOD_PS // 2)
    notes["drop_spacing_us"] = round((second - first) / US, 2)
    await Timer(second + 10 * US - now_ps(), "ps")

    assert len(plant.dropped_fb) == 2, f"{len(plant.dropped_fb)} fb edges dropped, expected 2"
    await check_lock_held(dut, plant, notes, locked_at, first, second, "missing edges")


@case("two extra ``fb`` pulses 1 us apart in lock",
      "loss of lock within 2 us of the second, one failed run, clean relock")
async def two_glitches_1us(dut, notes):
    params = corners.corner_params("tt")[0]
    plant, _ = await cold_start(dut, notes, params)
    first = glitch_time(plant)
    plant.glitch_fb(first)
    second = first + 45 * REF_PERIOD_PS
    plant.glitch_fb(second)
    lost = await run_until(dut, lambda: not high(dut.locked), second + 2 * US, poll_ns=20)
    assert lost is not None, "locked still high 2 us after the second pulse"
    notes["loss_detected_ns"] = round((lost - second) / 1000)

    relocked = await run_until(dut, lambda: high(dut.locked), second + RELOCK_LIMIT_US * US)
    assert relocked is not None, f"no relock within {RELOCK_LIMIT_US} us"
    await Timer(4, "us")
    end = now_ps()
    check_clean_lock(plant, end, "relock")
    check_locked_only_in_lock(plant, second + 3 * US, end)
    check_no_unknown(plant)
    slips, cause = await read_register(dut, SLIPS), await read_register(dut, CAUSE)
    notes.update(slips=slips, failed_runs=(cause >> 4) & 3)
    assert slips == 1, f"SLIPS reads {slips}"
    assert (cause >> 4) & 3 == 1, f"{(cause >> 4) & 3} failed runs, expected 1"
    assert plant.first("cal_fail", 1) is None, "cal_fail set"


@case("VCO stops in lock",
      "``locked`` low once the ring drifts out, then ``cal_fail`` with cause 2")
async def vco_stops_after_lock(dut, notes):
    """The free-running ring keeps fb near 45 MHz, so the loss shows once fb drifts out of the phase window."""
    await vco_stops(dut, notes, corners.corner_params("tt")[0])


@case("the same with every ring code 1 % faster",
      "as above")
async def vco_stops_ring_1pct_fast(dut, notes):
    params = corners.corner_params("tt")[0]
    params.ring_hz = [frequency * 1.01 for frequency in params.ring_hz]
    await vco_stops(dut, notes, params)


async def vco_stops(dut, notes, params):
    plant, _ = await cold_start(dut, notes, params)
    stop = now_ps()
    plant.vco_dead = True
    limit = loss_limit_ps(params, plant.last("trim"))
    notes["loss_limit_us"] = round(limit / US, 1)
    dropped = await run_until(dut, lambda: not high(dut.locked), stop + limit, poll_ns=20)
    assert dropped is not None, f"locked still high {limit / US:.1f} us after the VCO stopped"
    notes["locked_low_us"] = round((dropped - stop) / US, 2)
    failed = await run_until(dut, lambda: high(dut.cal_fail), dropped + RELOCK_LIMIT_US * US)
    end = now_ps()
    assert failed is not None, "no cal_fail after the VCO stopped"
    notes["cause"] = await read_register(dut, CAUSE) & 7
    assert notes["cause"] == CAUSE_TRIM, f"cause {notes['cause']}, expected {CAUSE_TRIM}"
    assert plant.first("locked", 1, dropped) is None, "locked rose again with the VCO stopped"
    outside = [time for time, values in plant.samples if stop <= time <= end and values["locked"] == 1
               and any(offset is None or abs(offset) > WINDOW_PS for offset in plant.offsets(time - REF_PERIOD_PS, time))]
    notes["locked_outside_window_cycles"] = len(outside)
    assert len(outside) <= 132, f"locked high for {len(outside)} cycles with fb outside the window"


# REGISTERS AND MANUAL MODE
@case("register writes, manual codes, enable low",
      "read-back, lock on the manual codes, enables low")
async def registers_manual_mode(dut, notes):
    params = corners.corner_params("tt")[0]
    band = corners.nearest_band(params)
    plant, _ = await power_up(dut, params)
    await Timer(1, "us")
    await write_register(dut, CALTOL, 5)
    await write_register(dut, LOCKTOL, 3)
    assert await read_register(dut, CALTOL) == 5, "CALTOL write lost"
    assert await read_register(dut, LOCKTOL) == 3, "LOCKTOL write lost"
    await write_register(dut, BAND, band << 4)
    await write_register(dut, TRIM, 9 << 4)
    await write_register(dut, CTRL, 0x07)
    restart = now_ps()

    locked = await run_until(dut, lambda: high(dut.locked), restart + 20 * US)
    assert locked is not None, "manual mode did not lock within 20 us"
    notes["manual_lock_us"] = round((locked - restart) / US, 2)
    assert int(dut.band.value) == band and int(dut.trim.value) == 9, "manual codes not applied"
    await Timer(4, "us")
    check_clean_lock(plant, now_ps(), "manual lock")

    await write_register(dut, CTRL, 0x00)
    await Timer(200, "ns")
    off = {name: int(getattr(dut, name).value) for name in ("vco_en", "loop_en", "locked")}
    assert not any(off.values()), f"enable low leaves {off}"
    check_no_unknown(plant)
