import argparse
import math
import sys
from pathlib import Path

import numpy

from sampling_clock import bench, blocks, model, ngspice, spur, waveform
from sampling_clock.bench import BLOCKS, PRESETS, ROOT, STEP, cell_text
from sampling_clock.ngspice import CORNERS, NgspiceError, standalone_header, standalone_init

# Other benches and design runs still reach these through this module
from sampling_clock.bench import setting  # noqa: F401

REF_HZ = 45e6
REF_PERIOD = 1 / REF_HZ
PHASE_STEP = 1e-9
OUTPUTS = tuple(f"v({name})" for name in waveform.PHASES)
RECORDED = ("v(ref)", "v(fb)", "v(loop_en)", "v(xdut.vctrl)", "v(xdut.vddc)", *OUTPUTS)

# Operating point. With the VCO off the ring has no stable DC state, and with the drawn ILFD ngspice's gmin and
# source stepping found it at some corners and not others, each small change of the circuit moving which, and
# its transient method (100 ns steps to 10 us) then ran for over 8 minutes. The ring's outputs are held apart
# while it is found, and a first op-only pass tries the settings below in turn. The first that finds it gives
# every node voltage as a nodeset to the run itself, which keeps the plain settings.
RING_START = {"q0": 1.2, "q90": 1.2, "q180": 0.3, "q270": 0.3}
OP_SETTINGS = ("", "rshunt=1e9", "gmin=1e-9", "rshunt=1e9 gmin=1e-9")
OP_FALLBACK = "optran 1 1 1 1n 1n 0"   # a failed setting hands over to a 1 ns transient method and is refused
STEPPING_WARNING = ("Warning: source stepping failed",)   # the transient method then takes over

# vctrl starts near the lock point rather than at the pump's preset. A source held on the pump's preset input and a
# copy of vctrl held on C1 set both filter nodes while loop_en is low. The VCO starts at HOLD_FIRST, the
# free-running feedback period is read, and the hold is moved once by the frequency error over the plan's VCO gain.
# Both holds let go as loop_en rises, and the preset switch opens with it.
HOLD_FIRST = 0.9          # V
HOLD_GAIN = 80e6          # Hz/V, for the one move of the hold
HOLD_CONDUCTANCE = 0.01   # S, 100 ohm on each held node
FREE_FROM = 270e-9        # free-running feedback periods at the first hold are counted from here
FREE_PERIODS = 3
HOLD_MOVE = 360e-9        # the hold is moved here
START = 430e-9            # pump off while the VCO settles on the moved hold; the next feedback edge is aligned

# The run ends at the first reference cycle from FIRST_CHECK on at which both the phase error and the 45 MHz phasor
# on vctrl have settled, at the latest SETTLE after loop_en. The ripple needs a rule of its own because the net pump
# charge of a loop still settling raises it several times over after the phase error has met its own rule. Checks
# start after the undershoot, where the window means pass each other once.
SETTLE = 2.8e-6
WINDOW = 10       # reference cycles judged at the end
SETTLED = 5e-12   # largest move of the mean phase error from the window before to the judged one
STOP_DRIFT = 4.8e-12      # the deck's own check, inside SETTLED so that the table's reading agrees with it
SPUR_SETTLED = 0.1        # largest move of the 45 MHz phasor on vctrl from the window before, as a share of it
FIRST_CHECK = 50          # reference cycles after loop_en at the first settling check
STEADY = 0.01     # largest spread of the last three feedback periods before the pump comes on, in reference periods
PUMP_DELAY = 2e-9     # loop_en after the aligned feedback edge
RISE = 100e-12
GRID = 1e-9           # idle corners after START
EDGE_TOLERANCE = 20e-12
GAIN_SPAN = 0.05      # half-width of the tuning-curve slope around the judged vctrl, V
VCO_PERIOD = REF_PERIOD / 32
TARGET_HZ = 32 * REF_HZ

# Ripple probes, integrated by the deck over each window
PROBES = {"vcos": "v(xdut.vctrl) * cos({omega} * time)", "vsin": "v(xdut.vctrl) * sin({omega} * time)",
          "cos": "cos({omega} * time)", "sin": "sin({omega} * time)",
          "tcos": "time * cos({omega} * time)", "tsin": "time * sin({omega} * time)"}


class LoopError(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


def bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"V{name}{bit} {name}{bit}_drive 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_drive {name}{bit} 1k")
    return lines


def idle_corners():
    return START + GRID * numpy.arange(1, int(2 * REF_PERIOD / GRID) + 1)


def idle_pwl():
    return "PWL(0 0 " + " ".join(f"{corner:.9e} 0" for corner in idle_corners()) + ")"


def reference_points(vdd):
    """The reference after the aligned feedback edge, as (time from that edge, level, moves with the edge)."""
    points = [(0.0, 0.0, False), (0.0, 0.0, False)]
    for cycle in range(1, int((PUMP_DELAY + SETTLE) / REF_PERIOD) + 3):
        edge = cycle * REF_PERIOD - PHASE_STEP
        fall = edge + REF_PERIOD / 2
        points += [(edge, 0.0, True), (edge + RISE, vdd, True), (fall, vdd, True), (fall + RISE, 0.0, True)]
    return points


def enable_points(vdd):
    return [(0.0, 0.0, False), (0.0, 0.0, False), (PUMP_DELAY, 0.0, True), (PUMP_DELAY + RISE, vdd, True)]


def redraw(source, name, points, piece=48):
    """Control lines that move a PWL shape to the aligned edge and load it into a source."""
    # ngspice refuses a control line of about 10,000 characters, so a long shape is composed in pieces and
    # copied into place one value at a time.
    values = [number for time, level, _ in points for number in (f"{time:.9e}", f"{level:.6g}")]
    mask = [number for _, _, moves in points for number in (str(int(moves)), "0")]
    lines = [f"let {name}_shape = vector({len(values)}) * 0", f"let {name}_mask = vector({len(values)}) * 0"]
    for start in range(0, len(values), 2 * piece):
        count = len(values[start:start + 2 * piece])
        lines += [
            f"compose {name}_piece values {' '.join(values[start:start + 2 * piece])}",
            f"compose {name}_piece_mask values {' '.join(mask[start:start + 2 * piece])}",
            "let index = 0",
            f"repeat {count}",
            f"  let {name}_shape[index + {start}] = {name}_piece[index]",
            f"  let {name}_mask[index + {start}] = {name}_piece_mask[index]",
            "  let index = index + 1",
            "end",
        ]
    return lines + [
        f"let {name}_pwl = {name}_shape + fb_aligned * {name}_mask",
        f"let {name}_pwl[2] = corner",
        f"alter @{source}[pwl] = {name}_pwl",
    ]


def failed(condition, message):
    return [f"if {condition}", f"  echo loop_failed: {message}", "  quit", "end"]


def nodeset_lines(voltages, per_line=8):
    items = [f"v({node})={value:.6g}" for node, value in voltages.items()]
    return [".nodeset " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


def run_length():
    """The transient's final time; the run itself stops at a settling check, SETTLE after loop_en at the latest."""
    return idle_corners()[-1] + PUMP_DELAY + SETTLE + REF_PERIOD


def check_cycles():
    """Reference cycles after the aligned edge at which the deck checks the settling rule."""
    last = int((PUMP_DELAY + SETTLE + PHASE_STEP) / REF_PERIOD - 0.75)
    return list(range(FIRST_CHECK, last + 1))


def check_time(aligned, cycle):
    """A check stands between the reference edge of its cycle and the next, so that edge is the last judged one."""
    return aligned - PHASE_STEP + (cycle + 0.75) * REF_PERIOD


def hold_lines(vdd):
    release = f"max(0, min(1, 1 - v(loop_en_drive) / {vdd}))"
    return [
        "* FILTER HELD UNTIL LOOP_EN",
        f"Vhold hold 0 {HOLD_FIRST}",
        f"Bhold_preset xdut.vpreset 0 I = (v(xdut.vpreset) - v(hold)) * {HOLD_CONDUCTANCE} * {release}",
        f"Bhold_c1 xdut.xlpf.c1_top 0 I = (v(xdut.xlpf.c1_top) - v(xdut.vctrl)) * {HOLD_CONDUCTANCE} * {release}",
    ]


def saved_vectors():
    return [*RECORDED, "i(Vsupply)", *(f"v(probe_{name})" for name in PROBES)]


def spur_probe_lines():
    omega = f"{2 * math.pi * REF_HZ:.9e}"
    return [
        "* 45 MHZ PROBES ON VCTRL",
        *[f"Bprobe_{name} probe_{name} 0 V = {value.format(omega=omega)}" for name, value in PROBES.items()],
    ]


def ripple_lines(name, start):
    """Control lines for the 45 MHz phasor of vctrl, and its magnitude, over WINDOW reference cycles from the vector start.

    The level and its ramp are read from the means of the two halves, which whole periods leave free of the ripple,
    and taken out through the integrals of the bare basis over the same points, so that the window's ends, which
    fall between time points, cancel."""
    span = WINDOW * REF_PERIOD
    lines = [f"let {name}_to = {start} + {span:.9e}", f"let {name}_half = {start} + {span / 2:.9e}"]
    for probe in PROBES:
        lines += [f"let {name}_{probe} = 1e9",
                  f"meas tran {name}_{probe} integ v(probe_{probe}) from=$&{start} to=$&{name}_to",
                  *failed(f"{name}_{probe} > 1e8", "the 45 MHz ripple on vctrl was not measured")]
    for half, low, high in (("first", start, f"{name}_half"), ("second", f"{name}_half", f"{name}_to")):
        lines += [f"let {name}_{half} = -1",
                  f"meas tran {name}_{half} avg v(xdut.vctrl) from=$&{low} to=$&{high}",
                  *failed(f"{name}_{half} < 0", "the mean of vctrl was not measured")]
    return lines + [
        f"let {name}_slope = ({name}_second - {name}_first) / {span / 2:.9e}",
        f"let {name}_level = {name}_first - {name}_slope * ({start} + {span / 4:.9e})",
        f"let {name}_c = {name}_vcos - {name}_level * {name}_cos - {name}_slope * {name}_tcos",
        f"let {name}_s = {name}_vsin - {name}_level * {name}_sin - {name}_slope * {name}_tsin",
        f"let {name} = 2 * sqrt({name}_c * {name}_c + {name}_s * {name}_s) / {span:.9e}",
    ]


def settling_lines(vdd):
    """Control lines that pause at each check and end the run at the first one whose window moved less than STOP_DRIFT
    in its mean phase error and less than SPUR_SETTLED in its 45 MHz phasor on vctrl."""
    cycles = check_cycles()
    first_edge = f"fb_aligned - {PHASE_STEP:.6e}"
    return [
        f"let check_cycle = {cycles[0]}",
        "let run_end = -1",
        f"while check_cycle <= {cycles[-1]}",
        f"  let check_at = {first_edge} + (check_cycle + 0.75) * {REF_PERIOD:.9e}",
        "  delete all",
        "  stop when time=$&check_at",
        "  resume",
        "  let earlier = 0",
        "  let later = 0",
        "  let index = 0",
        f"  repeat {2 * WINDOW}",
        f"    let ref_from = {first_edge} + (check_cycle - {2 * WINDOW - 1} + index - 0.25) * {REF_PERIOD:.9e}",
        "    let ref_edge = -1",
        f"    meas tran ref_edge when v(ref)={vdd / 2} rise=1 td=$&ref_from",
        *["    " + line for line in failed("ref_edge < ref_from", "a reference edge was not found at a settling check")],
        f"    let fb_from = ref_edge - {REF_PERIOD / 2:.9e}",
        "    let fb_edge = -1",
        "    meas tran fb_edge when v(fb)=$&fb_threshold rise=1 td=$&fb_from",
        *["    " + line for line in failed("fb_edge < fb_from", "a feedback edge was not found at a settling check")],
        f"    if index < {WINDOW}",
        "      let earlier = earlier + fb_edge - ref_edge",
        "    else",
        "      let later = later + fb_edge - ref_edge",
        "    end",
        "    let index = index + 1",
        "  end",
        f"  let check_drift = (later - earlier) / {WINDOW}",
        "  print check_at",
        "  print check_drift",
        f"  if abs(check_drift) < {STOP_DRIFT:.3e}",
        f"    let ripple_from = check_at - {2 * WINDOW * REF_PERIOD:.9e}",
        *["    " + line for line in ripple_lines("ripple_before", "ripple_from")],
        f"    let ripple_from = check_at - {WINDOW * REF_PERIOD:.9e}",
        *["    " + line for line in ripple_lines("ripple_last", "ripple_from")],
        "    print ripple_before",
        "    print ripple_last",
        "    let ripple_move_c = ripple_last_c - ripple_before_c",
        "    let ripple_move_s = ripple_last_s - ripple_before_s",
        f"    let ripple_move = 2 * sqrt(ripple_move_c * ripple_move_c + ripple_move_s * ripple_move_s) / {WINDOW * REF_PERIOD:.9e}",
        "    print ripple_move",
        f"    if ripple_move < {SPUR_SETTLED} * ripple_last",
        "      let run_end = check_at",
        "      break",
        "    end",
        "  end",
        "  let check_cycle = check_cycle + 1",
        "end",
        "if run_end < 0",
        "  let run_end = check_at",
        "end",
    ]


def deck(header, cells, vdd, corner, preset, table, nodeset=None):
    last_corner = idle_corners()[-1]
    lines = [
        "sampling clock loop",
        header.rstrip(),
        cells.rstrip(),
        f".include {ROOT}/spice/coil.spice",
        f".include {ROOT}/spice/tspc_div16.spice",
        f".include {ROOT}/spice/sampling_clock.spice",
        "",
        "* SUPPLY AND CONTROLS",
        f"Vsupply vdd 0 {vdd}",
        f"Vref ref_drive 0 {idle_pwl()}",
        "Rref ref_drive ref 50",
        f"Vvco_en vco_en_drive 0 PWL(0 0 1n 0 1.1n {vdd})",
        "Rvco_en vco_en_drive vco_en 1k",
        f"Vloop_en loop_en_drive 0 {idle_pwl()}",
        "Rloop_en loop_en_drive loop_en 1k",
        *bits("b", preset["band"], 3, vdd),
        *bits("t", preset["trim"], 4, vdd),
        "",
        "* SAMPLING CLOCK AND ITS LOADS",
        "xdut vdd 0 ref vco_en loop_en b0 b1 b2 t0 t1 t2 t3 clk0 clk90 clk180 clk270 fb sampling_clock",
        "Cload0 clk0 0 200f",
        "Cload90 clk90 0 200f",
        "Cload180 clk180 0 200f",
        "Cload270 clk270 0 200f",
        ".ic v(xdut.vco_p)=1.0 v(xdut.vco_n)=0.8 " + " ".join(f"v(xdut.{node})={level}" for node, level in RING_START.items()),
        "",
        *hold_lines(vdd),
        *spur_probe_lines(),
        ".options klu",
        *nodeset_lines(nodeset or {}),
        "",
        ".control",
        "set num_threads=1",
        OP_FALLBACK,
        f"save {' '.join(saved_vectors())}",
        f"stop when time={HOLD_MOVE:.6e}",
        f"tran {STEP:.4e} {run_length():.6e}",
        "",
        "* FREE-RUNNING FEEDBACK AT THE FIRST HOLD",
        "let vddc_level = -1",
        f"meas tran vddc_level avg v(xdut.vddc) from={HOLD_MOVE / 2:.6e} to={HOLD_MOVE:.6e}",
        *failed("vddc_level <= 0", "vddc was not measured over the start"),
        "let fb_threshold = vddc_level / 2",
        "print fb_threshold",
        "let free_first = -1",
        "let free_last = -1",
        f"meas tran free_first when v(fb)=$&fb_threshold rise=1 td={FREE_FROM:.6e}",
        *failed(f"free_first < {FREE_FROM:.6e}", "no feedback edge at the first hold"),
        f"meas tran free_last when v(fb)=$&fb_threshold rise={FREE_PERIODS + 1} td={FREE_FROM:.6e}",
        *failed("free_last <= free_first", "too few feedback edges at the first hold"),
        "",
        "* HOLD MOVED ONTO THE LOCK POINT",
        f"let free_hz = {32 * FREE_PERIODS} / (free_last - free_first)",
        f"let hold_level = {HOLD_FIRST} + ({TARGET_HZ:.6e} - free_hz) / {HOLD_GAIN:.6e}",
        *failed("hold_level < 0.3 or hold_level > 1.5", "the moved hold lies outside 0.3 to 1.5 V"),
        "alter @Vhold[dc] = hold_level",
        "print free_hz hold_level",
        "delete all",
        f"stop when time={START:.6e}",
        "resume",
        "",
        "* NEXT FEEDBACK EDGE",
        "delete all",
        "stop when v(fb) < $&fb_threshold",
        "resume",
        "delete all",
        "stop when v(fb) > $&fb_threshold",
        "resume",
        "let fb_aligned = -1",
        "meas tran fb_aligned when v(fb)=$&fb_threshold rise=LAST",
        "let now = time[length(time) - 1]",
        *failed(f"fb_aligned < {START:.6e}", "no feedback edge after the start"),
        *failed(f"now > {last_corner - GRID:.6e}", "the feedback edge came after the idle corners"),
        "",
        "* REFERENCE AND PUMP FROM THE ALIGNED EDGE",
        # A PWL source sets its next breakpoint only while the run stands on one of its own corners. Both sources
        # start with idle 1 ns corners after the start, and the redrawn shapes keep the next one of them.
        f"let corner = {START:.6e} + ceil((now - {START:.6e}) / {GRID:.6e} + 0.001) * {GRID:.6e}",
        f"let loop_on = fb_aligned + {PUMP_DELAY:.6e}",
        *redraw("Vref", "ref", reference_points(vdd)),
        *redraw("Vloop_en", "enable", enable_points(vdd)),
        "print loop_on",
        "",
        "* SETTLING CHECKS",
        *settling_lines(vdd),
        "print run_end",
        "",
        "* LOCKED WINDOW",
        "let supply_current = 1",
        f"let power_from = run_end - {WINDOW * REF_PERIOD:.6e}",
        "meas tran supply_current avg i(Vsupply) from=$&power_from to=$&run_end",
        *failed("supply_current >= 0", "the supply current was not measured"),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {' '.join(RECORDED)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def feedback_threshold(columns):
    return float(numpy.median(columns["v(xdut.vddc)"])) / 2


def aligned_edge(fb_edges, loop_on):
    """The last feedback edge before the pump comes on, after a settled free-running stretch."""
    fb_edges = numpy.asarray(fb_edges, dtype=float)
    before = fb_edges[fb_edges < loop_on]
    if numpy.count_nonzero(before > HOLD_MOVE) < 4:
        raise LoopError(f"the divider gave {numpy.count_nonzero(before > HOLD_MOVE)} feedback edges between "
                        f"the hold's move at {HOLD_MOVE * 1e9:.0f} ns and loop_en, at least 4 needed")
    spacing = numpy.diff(before[-4:])
    if numpy.ptp(spacing) > STEADY * REF_PERIOD:
        raise LoopError(f"the feedback period still moves when the pump comes on: {spacing * 1e12} ps")
    if abs(loop_on - PUMP_DELAY - before[-1]) > EDGE_TOLERANCE:
        raise LoopError(f"loop_en rises {(loop_on - before[-1]) * 1e9:.3f} ns after the last feedback edge, "
                        f"not {PUMP_DELAY * 1e9:.0f} ns")
    return float(before[-1])


def check_end(stop, run_end, aligned):
    """The table ends where the deck ended the run, at one of its settling checks."""
    if abs(stop - run_end) > 0.1e-9:
        raise LoopError(f"the table ends at {stop:.6e} s, the deck at {run_end:.6e} s")
    checks = numpy.array([check_time(aligned, cycle) for cycle in check_cycles()])
    if numpy.min(abs(checks - stop)) > 0.1e-9:
        raise LoopError(f"the run ends {(stop - aligned) * 1e6:.4f} us after the aligned edge, at no settling check")


def check_redrawn(ref_edges, enable_edges, aligned, loop_on):
    """The reference and loop_en as redrawn in mid-run: idle before the pump, then locked to the aligned edge."""
    ref_edges = numpy.asarray(ref_edges, dtype=float)
    enable_edges = numpy.asarray(enable_edges, dtype=float)
    if numpy.any(ref_edges < loop_on):
        raise LoopError(f"the reference rises at {ref_edges[0]:.6e} s, before loop_en")
    if len(ref_edges) == 0:
        raise LoopError("the reference never rises after loop_en")
    expected = aligned - PHASE_STEP + REF_PERIOD + RISE / 2
    if abs(ref_edges[0] - expected) > EDGE_TOLERANCE:
        raise LoopError(f"the first reference edge is at {ref_edges[0]:.6e} s, not {expected:.6e} s")
    if len(enable_edges) != 1 or not loop_on < enable_edges[0] < loop_on + 5 * RISE:
        raise LoopError(f"loop_en rises at {enable_edges} s, not once just after {loop_on:.6e} s")


def raw_first_point(path):
    """Node voltages at the first point of an ascii raw file, internal device nodes left out."""
    lines = path.read_text(errors="replace").splitlines()
    try:
        names_at, values_at = lines.index("Variables:"), lines.index("Values:")
    except ValueError:
        raise LoopError(f"{path} has no variable or value section") from None
    names = [line.split()[1] for line in lines[names_at + 1:values_at]]
    values = []
    for line in lines[values_at + 1:values_at + 1 + len(names)]:
        fields = line.split()
        values.append(float(fields[-1]))
    if len(values) != len(names):
        raise LoopError(f"{path} holds {len(values)} values for {len(names)} variables")
    return {name[2:-1]: value for name, value in zip(names, values)
            if name.startswith("v(") and name.endswith(")") and "#" not in name}


def operating_point(folder, text):
    """Node voltages of the start, from the first setting whose stepping finds the operating point."""
    head = text.split("\n.control\n")[0]
    tried = []
    spent = 0.0
    for index, choice in enumerate(OP_SETTINGS):
        path = folder / f"op_{index}.sp"
        options = f".options klu {choice}".rstrip()
        control = ["", ".control", "set num_threads=1", OP_FALLBACK, "tran 10p 20p", "set filetype=ascii",
                   f"write op_{index}.raw", ".endc", ".end"]
        path.write_text(head.replace("\n.options klu\n", f"\n{options}\n") + "\n".join(control) + "\n")
        done = ngspice.run(path, folder, tolerated=STEPPING_WARNING)
        spent += done.cpu_seconds
        if "Transient op started" in done.log:
            tried.append(choice or "default")
            continue
        voltages = raw_first_point(folder / f"op_{index}.raw")
        # Nodes driven by a source alone have no matrix entry of their own, which a nodeset needs under KLU
        held = {"xdut.vco_p", "xdut.vco_n", "hold", *(f"xdut.{node}" for node in RING_START)}
        return choice or "default", spent, {node: value for node, value in voltages.items()
                                            if node not in held and not node.startswith("probe_")}
    raise LoopError(f"no setting found the operating point ({', '.join(tried)} tried)")


def say(message):
    print(f"loop: {message}", file=sys.stderr, flush=True)


def locked_spur(times, vctrl, stop, params, band):
    """Reference spur from vctrl over the last WINDOW reference cycles before stop, with its line drift fitted out.

    The gain is the fitted tuning curve's slope at the window's mean vctrl, scaled by the varactor lag at the
    reference frequency, since the gate networks let the VCO follow only part of a 45 MHz ripple."""
    near = times > stop - 2 * WINDOW * REF_PERIOD - 4 * VCO_PERIOD
    smooth_t, smooth_v = spur.boxcar(times[near], vctrl[near], VCO_PERIOD)

    # The boxcar's record ends half a tank period early, so the window ends one tank period before stop
    start = stop - VCO_PERIOD - WINDOW * REF_PERIOD
    # The spur's settling is judged on the phasor, because the net pump charge of a loop still settling adds its
    # own phasor to the steady one and the sum can pass through the steady amplitude on its way
    last, drift = spur.phasor_on_line(smooth_t, smooth_v, REF_HZ, start, WINDOW)
    before, _ = spur.phasor_on_line(smooth_t, smooth_v, REF_HZ, start - WINDOW * REF_PERIOD, WINDOW)
    ripple, move = abs(last), abs(last - before)
    level = spur.window_mean(smooth_t, smooth_v, start, start + WINDOW * REF_PERIOD)
    points = params.bands[band][0]
    if not (points[0] <= level - GAIN_SPAN and level + GAIN_SPAN <= points[-1]):
        raise LoopError(f"the judged vctrl {level:.3f} V lies too near the end of the fitted tuning curve "
                        f"({points[0]:.3f} to {points[-1]:.3f} V) for its slope")
    settled = (params.vco_hz(level + GAIN_SPAN, band) - params.vco_hz(level - GAIN_SPAN, band)) / (2 * GAIN_SPAN)
    lag, _ = model.varactor_lag(params, numpy.array([2j * numpy.pi * REF_HZ]))
    gain = float(settled * abs(lag[0]))
    vco = spur.spur_dbc(ripple, gain, REF_HZ)
    return {
        "spur_ripple_uv": ripple * 1e6,
        "spur_settle_pct": move / ripple * 100,
        "spur_line_uv_per_cycle": drift * REF_PERIOD * 1e6,
        "spur_kvco_mhz_per_v": float(settled) / 1e6,
        "spur_gain_45mhz_mhz_per_v": gain / 1e6,
        "spur_vco_dbc": vco,
        "spur_out_dbc": vco - 20 * math.log10(2),
    }


def run(folder, header, cells, vdd, corner):
    preset = PRESETS[corner]
    folder.mkdir(parents=True, exist_ok=True)

    # OPERATING POINT, THEN START, ALIGNED EDGE AND LOCK IN ONE RUN
    say(f"finding the operating point at {corner}, band {preset['band']}, trim {preset['trim']}")
    stepping, op_cpu, nodeset = operating_point(folder, deck(header, cells, vdd, corner, preset, "loop.txt"))
    say(f"operating point found with {stepping} stepping")
    path = folder / "loop.sp"
    path.write_text(deck(header, cells, vdd, corner, preset, "loop.txt", nodeset))
    say(f"closed-loop transient, filter held near the lock point, 1 ns reference step, pump on "
        f"{PUMP_DELAY * 1e9:.0f} ns after the feedback edge near {START * 1e9:.0f} ns, ended at the first settled "
        f"check or {run_length() * 1e6:.3f} us; progress every minute")
    done = ngspice.run(path, folder, tolerated=STEPPING_WARNING, end_s=run_length(), label="loop")
    seconds, cpu = done.wall_seconds, done.cpu_seconds
    found = ngspice.values(done.log, ["loop_on", "run_end", "supply_current", "free_hz", "hold_level"])
    loop_on = found["loop_on"]
    power_mw = -found["supply_current"] * vdd * 1e3
    say(f"transient done in {seconds / 60:.1f} min; reading the waveforms")

    times, columns = waveform.read_table(folder / "loop.txt", RECORDED)
    fb_level = feedback_threshold(columns)
    ref_rise = waveform.crossings(times, columns["v(ref)"], vdd / 2, "rise")
    fb_rise = waveform.crossings(times, columns["v(fb)"], fb_level, "rise")
    aligned = aligned_edge(fb_rise, loop_on)
    check_redrawn(ref_rise, waveform.crossings(times, columns["v(loop_en)"], vdd / 2, "rise"), aligned, loop_on)
    stop = float(times[-1])
    check_end(stop, found["run_end"], aligned)
    window = (stop - WINDOW * REF_PERIOD, stop)

    # Phase record for the plot; cycles may slip while the loop acquires, so pairs are taken loosely here
    ref_rise = ref_rise[(ref_rise > loop_on) & (ref_rise + REF_PERIOD / 2 < times[-1])]
    if len(ref_rise) < WINDOW or len(fb_rise) == 0:
        raise LoopError(f"{len(ref_rise)} reference and {len(fb_rise)} feedback edges after the pump came on")
    nearest = fb_rise[numpy.clip(numpy.searchsorted(fb_rise, ref_rise - REF_PERIOD / 2), 0, len(fb_rise) - 1)]
    with open(folder / "loop_phase.txt", "w") as record:
        record.write("time_s phase_error_s vctrl_v\n")
        for edge, fb_edge in zip(ref_rise, nearest):
            record.write(f"{edge:.6e} {fb_edge - edge:.6e} {numpy.interp(edge, times, columns['v(xdut.vctrl)']):.5f}\n")

    # The judged window and the one before it must pair every reference edge with exactly one feedback edge
    tail = times > stop - (2 * WINDOW + 1.5) * REF_PERIOD
    offsets = waveform.edge_offsets(times[tail], columns["v(ref)"][tail], columns["v(fb)"][tail], vdd / 2, fb_level)
    drift = abs(waveform.window_drift(offsets, WINDOW))
    last = numpy.asarray(offsets[-WINDOW:])

    # Start state handed to the model: vctrl and C1 held together, and the VCO's own frequency there
    start_v = spur.window_mean(times, columns["v(xdut.vctrl)"], aligned - 2 * REF_PERIOD, aligned)
    free = fb_rise[(fb_rise > aligned - 3.5 * REF_PERIOD) & (fb_rise <= aligned)]
    start_hz = 32 * (len(free) - 1) / (free[-1] - free[0])
    figures = {
        "power_mw": power_mw,
        "ngspice_minutes": seconds / 60,
        "ngspice_cpu_minutes": cpu / 60,
        "op_cpu_minutes": op_cpu / 60,
        "settle_us": (stop - loop_on) * 1e6,
        "hold_first_mhz": found["free_hz"] / 1e6,
        "hold_moved_v": found["hold_level"],
        "vctrl_start_v": start_v,
        "start_offset_mhz": (start_hz - TARGET_HZ) / 1e6,
        "vctrl_final_v": float(numpy.interp(stop, times, columns["v(xdut.vctrl)"])),
        "lock_drift_ps": drift * 1e12,
    }

    # MODEL COMPARISON
    # The model is fitted at this corner and started in this run's state; its phase error is compared cycle by cycle.
    say(f"fitting the model to block runs at {corner} for the comparison")
    try:
        params, cpu = blocks.fit_step(header, cells, vdd, corner, folder / "model", preset["band"], preset["trim"])
        params.to_json(folder / "model" / "params.json")
        recorded = numpy.loadtxt(folder / "loop_phase.txt", skiprows=1, ndmin=2)
        aligned = recorded[0, 0] - REF_PERIOD + PHASE_STEP
        error_pct, model_errors = model.model_error_pct(params, recorded[:, 1], preset["band"], preset["trim"],
                                                        PHASE_STEP, aligned, start_v)
    except (blocks.BlockError, NgspiceError, ValueError, OSError) as error:
        raise LoopError(f"model comparison: {error}", figures) from None
    with open(folder / "model_phase.txt", "w") as record:
        record.write("time_s transistor_s model_s\n")
        for row, value in zip(recorded, model_errors):
            record.write(f"{row[0]:.6e} {row[1]:.6e} {value:.6e}\n")
    figures["model_error_pct"] = error_pct
    figures["model_cpu_minutes"] = sum(cpu.values()) / 60
    figures["model_c2_pf"] = params.c2_f * 1e12
    figures["model_vco_fast_ratio"] = params.vco_fast_ratio
    figures["model_vco_lag_ns"] = params.vco_lag_s * 1e9

    # A phase error still moving at the end of the run is no lock figure
    if drift > SETTLED:
        raise LoopError(f"the phase error still moves {drift * 1e12:.1f} ps from one {WINDOW}-cycle window to the "
                        f"next at the end of the run, over {SETTLED * 1e12:.0f} ps, so it has not settled", figures)
    figures["lock_phase_ps"] = float(numpy.max(numpy.abs(last))) * 1e12

    # REFERENCE SPUR OF THE LOCKED LOOP
    try:
        figures.update(locked_spur(times, columns["v(xdut.vctrl)"], stop, params, preset["band"]))
    except (LoopError, waveform.MeasurementError) as error:
        raise LoopError(f"locked spur: {error}", figures) from None

    # Outputs over the judged window
    judged = times > window[0]
    clocks = {name: columns[f"v({name})"][judged] for name in waveform.PHASES}
    figures["clk_quad_error_deg"] = waveform.quadrature(times[judged], clocks, vdd / 2).error_deg
    figures["clk_duty_error_pct"] = waveform.duty_error_pct(times[judged], clocks, vdd / 2)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed loop from preset codes with a 1 ns reference phase step")
    parser.add_argument("--transistors", default=None, help="comma-separated blocks as transistors, the rest behavioural (outside sign-off)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/loop")
    parser.add_argument("--ilfd", default=None, help="the drawn ILFD's extraction in place of its schematic (outside sign-off)")
    arguments = parser.parse_args(argv)

    given = bench.signoff() if arguments.transistors is None else None
    if given is not None:
        header, cells, vdd, corner, folder = given
    else:
        process, vdd, temp = CORNERS[arguments.corner]
        transistors = [] if not arguments.transistors else arguments.transistors.split(",")
        if unknown := set(transistors) - set(BLOCKS) - {"all"}:
            parser.error(f"unknown blocks: {sorted(unknown)}")
        header = standalone_header(process, vdd, temp)
        extracted = {"ilfd": arguments.ilfd} if arguments.ilfd else None
        cells = cell_text(BLOCKS if "all" in transistors else transistors, extracted=extracted)
        corner = arguments.corner
        folder = Path(arguments.out)
        standalone_init(folder)

    try:
        figures = run(folder, header, cells, vdd, corner)
    except (LoopError, NgspiceError, waveform.MeasurementError) as error:
        for name, value in getattr(error, "figures", {}).items():
            print(f"{name} = {value:.4g}")
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
