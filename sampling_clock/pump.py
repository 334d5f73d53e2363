import argparse
import os
import resource
import sys
from pathlib import Path

import numpy

from sampling_clock import ngspice, spur, waveform
from sampling_clock.bench import PRESETS, ROOT
from sampling_clock.ngspice import NgspiceError, standalone_init

BLOCKS = ("bias", "vddc", "pfd", "cp", "lpf", "vco", "ilfd", "ilfd_dac")
REF_HZ = 45e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = 1.44e9
FB_HIGH = 1.5        # fb comes from the divider on vddc
CLOCK_EDGE = 100e-12

# HELD TUNING RUN, FOR THE LOCK POINT
LEVELS = (0.6, 0.85, 1.1, 1.35)
VCO_START = 80e-9    # first level, long enough for the tank and tail to start
VCO_LEVEL = 35e-9    # every later level
VCO_COUNT = 20       # cycles counted at the end of each level
VCO_STEP = 12e-12

# LOADED GAIN RUN
GAIN_STEP = 0.04     # a second VCO starts this far below the held lock point
GAIN_HOLD = (180e-9, 200e-9)   # vctrl tied while the VCO settles, then the ties fade
GAIN_READ = 205e-9   # two windows of 32 tank periods from here
GAIN_SETTLED = 0.01  # largest change of the gain from one window to the next
GAIN_REACH = 0.025   # how far outside the two copies the lock point may lie

# TRANSFER RUNS
SWING = 2e-9         # phase errors for the pump currents
TRANSFER_STEP = 5e-12
TRANSFER_FROM = 2.5e-9   # loop_en is up at 0.6 ns and the earliest fb edge comes at 3 ns
TRANSFER_TO = 12.5e-9    # the latest pulse ends near 7.5 ns

# BALANCED RIPPLE RUN
RIPPLE_STEP = 13.9e-12  # 50 steps of the tank period
DIVIDE = 32
COUNT_DELAY = 1e-9   # in the tank's bridge and again in the counter
REF_DELAY = 1.0e-9   # ref after the bridge and the counter, the worst of four tank phases at tt (extracted ILFD)
HOLD_CONDUCTANCE = 5e-3
TIE_FILTER = (200, 20e-12)   # each tie's current is read behind this RC, clear of the tank's ripple current
# Balance search: first cycle and number of cycles of each reading of the charge a cycle, and whether it is the
# charge that the ties take up or the drift of C1 once they are gone. The tied readings settle a move of fb within a
# cycle instead of through the filter. The free VCO and pump balance up to about 1 fC a cycle away from the tied
# ones at some tank phases, so a last reading in the free run, over two windows of one cycle, corrects that.
SEARCH = ((5, 2, "tied"), (9, 2, "tied"), (14, 1, "free"))
FILTER_CAPACITANCE = 64e-12   # C1 and vctrl's own, to turn a drift of C1 into charge (an error only slows the step)
ALTER_AT = 0.25      # offsets change this far into the next cycle, clear of every edge
LARGEST_MOVE = 200e-12
RIPPLE_HOLD = (262e-9, 282e-9)
# The judged windows start at the first reference edge from here, the third after the free move. The spur read over
# three cycles repeats every two or four cycles at ss and ff, so a start moved by other than a multiple of four
# cycles moves it by up to 0.7 dB.
RIPPLE_READ = 420e-9
WINDOW = 3           # reference cycles in each of the two windows compared
LEAD = 2e-9          # each cycle read from just before its reference edge
SETTLED_DB = 2.0     # largest change of the spur between the two windows
# Largest drift of C1 a reference cycle, V. The balance is judged on C1, because the tank's edges reach the divider
# up to a time step late and move the mean of vctrl from cycle to cycle by up to 90 uV, which C1 smooths.
BALANCED = 10e-6


# Outside sign-off: process, resistor and capacitor corner, supply and temperature, as the sign-off sets them
CORNERS = {
    "tt": ("tt", "typical", "typical", "nom", 1.8, 27),
    "ss": ("ss", "high", "high", "high", 1.71, 85),
    "ff": ("ff", "low", "low", "low", 1.89, -40),
}


class PumpError(Exception):
    pass


def standalone_header(corner):
    """The kit's model files for a corner, listed as the sign-off header lists them."""
    process, resistor, capacitor, parameters, vdd, temp = CORNERS[corner]
    return ngspice.expanded_header(process, resistor, capacitor, parameters, vdd, temp)


def cell_text(netlist=None):
    if netlist is not None:
        return f".include {netlist}\n"
    lines = []
    for block in BLOCKS:
        path = ROOT / "build/netlist" / f"{block}.spice"
        if not path.exists():
            raise PumpError(f"{path} is missing: run make netlists")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"V{name}{bit} {name}{bit}_drive 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_drive {name}{bit} 1k")
    return lines


def oscillator(vdd, band, ilfd=True):
    lines = [
        "* OSCILLATOR AT ITS BAND, ILFD LOAD AT TRIM 8",
        "Xvddc VDD 0 vddc vddc",
        *bits("b", band, 3, vdd),
        "Xvco VDD 0 vctrl b0 b1 b2 vtail vvar1 vvar2 vvar3 vco_p vco_n vco",
        "Xcoil vco_p vco_n 0 coil",
        "Ikick 0 vco_p PWL(0 0 1n 0 1.2n 100u 2.2n 100u 2.4n 0)",
    ]
    if ilfd:
        lines += [
            *bits("t", 8, 4, vdd),
            "Xdac vddc 0 t0 t1 t2 t3 vbn vbp ilfd_dac",
            "Xilfd vddc 0 vco_p vco_n vbp vbn q0 q90 q180 q270 ilfd",
        ]
    return lines


def hold(level, span, nodes=("vctrl", "xlpf.c1_top")):
    """vctrl and the top of C1 tied to the level, each through an RC and a conductance, all of which fade over span.

    The series resistor fades with the conductance, because a fixed one would leave the tie's capacitor on the node
    for the rest of the run. pwl() in a B source runs on along its last segment, so a point at 1 s keeps the tie at
    zero after span."""
    begin, end = span
    resistance, capacitance = TIE_FILTER
    fade = f"pwl(time, 0, 1, {begin:.6e}, 1, {end:.6e}, 0, 1, 0)"
    lines = []
    for node, name in zip(nodes, ("", "_c1")):
        lines += [f"Btie{name} {node} tie{name} I=(v({node})-v(tie{name}))/{resistance:g}*{fade}",
                  f"Ctie{name} tie{name} 0 {capacitance:g}",
                  f"Vtie{name} tie{name} held{name} 0",
                  f"Bhold{name} held{name} 0 I=(v(held{name})-{level:.6f})*{HOLD_CONDUCTANCE:g}*{fade}"]
    return lines


def filter_start(node, level, instance="xlpf"):
    return f".ic v({node})={level:.6f} v({instance}.r_mid)={level:.6f} v({instance}.c1_top)={level:.6f}"


def clocks(vdd, fb_delay):
    return [
        "* CLOCKS",
        f"Vref ref_drive 0 PULSE(0 {vdd} 5n {CLOCK_EDGE} {CLOCK_EDGE} {REF_PERIOD / 2:.6e} {REF_PERIOD:.6e})",
        f"Vfb fb_drive 0 PULSE(0 {FB_HIGH} {5e-9 + fb_delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {REF_PERIOD / 2:.6e} "
        f"{REF_PERIOD:.6e})",
        "Rref ref_drive ref 200",
        "Rfb fb_drive fb 200",
    ]


def locked_clocks(vdd, ref_delay, fb_delay):
    """ref and fb divided from the tank itself, so that the tank meets every pump pulse at one phase, as in lock."""
    return [
        "* CLOCKS DIVIDED FROM THE TANK",
        "Atank [%vd(vco_p vco_n)] [tank_d] tank_adc",
        f".model tank_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay={COUNT_DELAY} fall_delay={COUNT_DELAY})",
        "Adivide tank_d divided divide",
        f".model divide d_fdiv(div_factor={DIVIDE} high_cycles={DIVIDE // 2} i_count=0 rise_delay={COUNT_DELAY} "
        f"fall_delay={COUNT_DELAY})",
        "Aref_delay divided ref_d ref_delay",
        f".model ref_delay d_buffer(rise_delay={ref_delay:.6e} fall_delay={ref_delay:.6e})",
        "Afb_delay divided fb_d fb_delay",
        f".model fb_delay d_buffer(rise_delay={ref_delay + fb_delay:.6e} fall_delay={ref_delay + fb_delay:.6e})",
        "Aref_dac [ref_d] [ref_drive] ref_dac",
        f".model ref_dac dac_bridge(out_low=0 out_high={vdd} t_rise={CLOCK_EDGE} t_fall={CLOCK_EDGE})",
        "Afb_dac [fb_d] [fb_drive] fb_dac",
        f".model fb_dac dac_bridge(out_low=0 out_high={FB_HIGH} t_rise={CLOCK_EDGE} t_fall={CLOCK_EDGE})",
        "Rref ref_drive ref 200",
        "Rfb fb_drive fb 200",
    ]


def head(title, header, cells, vdd):
    return [
        title,
        header.rstrip(),
        cells.rstrip(),
        f".include {ROOT}/spice/coil.spice",
        "",
        "* SUPPLY AND BIAS",
        f"Vsupply VDD 0 {vdd}",
        f"Ven vco_en 0 {vdd}",
        "Xbias VDD 0 vco_en icp vtail vvar1 vvar2 vvar3 vpreset bias",
        "",
    ]


def vco_deck(header, cells, vdd, band):
    ends = [VCO_START + VCO_LEVEL * index for index in range(len(LEVELS))]
    points = []
    for index, (level, end) in enumerate(zip(LEVELS, ends)):
        begin = 0 if index == 0 else ends[index - 1] + 1e-9
        points += [f"{begin:.6e} {level}", f"{end:.6e} {level}"]
    lines = head("pump bench: held tuning curve at the lock band", header, cells, vdd)
    lines += oscillator(vdd, band)
    lines += [
        "* pump reference diode, the load on icp in the loop",
        "Xicp_load icp icp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10 ad=29 as=34.8 pd=202.9 ps=243.5 "
        "nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0",
    ]
    lines += [
        "Rvctrl vctrl_drive vctrl 100",
        f"Vvctrl vctrl_drive 0 PWL({' '.join(points)})",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(vco_p) v(vco_n)",
        f"stop when time > {ends[-2]:.6e}",
        f"tran {VCO_STEP:.4e} {ends[-1]:.6e} {VCO_START / 2:.6e}",
        "delete all",
        "let needed = 1",
    ]

    # The last level is run only where the lock point's fit needs it, that is where the second level is below the
    # target. The run up to the stop is the same either way.
    for index, end in enumerate(ends):
        window = end - 25e-9
        if index == len(ends) - 1:
            lines += ["if needed > 0", "resume"]
        lines += [
            "let vd = v(vco_p) - v(vco_n)",
            "let first = -1",
            "let last = -1",
            f"meas tran first when vd=0 fall=1 from={window:.6e}",
            f"meas tran last when vd=0 fall={VCO_COUNT + 1} from={window:.6e}",
            "if first < 0 | last < first",
            f"  echo vco_level {index} failed",
            "else",
            f"  let frequency = {VCO_COUNT} / (last - first)",
            f"  echo vco_level {index} $&frequency",
        ]
        if index == 1:
            lines += [f"  if frequency >= {TARGET_HZ:.6e}", "    let needed = 0", "  end"]
        lines += ["end"]
        if index == len(ends) - 1:
            lines += ["end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_frequencies(text):
    """Frequencies of the held levels, the last one only where the second level lies below the target."""
    printed = any(line.split()[:2] == ["vco_level", str(len(LEVELS) - 1)] for line in text.splitlines())
    frequencies = tagged(text, "vco_level", len(LEVELS) if printed else len(LEVELS) - 1)
    if not printed and not frequencies[1] >= TARGET_HZ:
        raise PumpError(f"the held run stopped at {LEVELS[-2]} V with {LEVELS[1]} V below the target")
    return frequencies


def gain_deck(header, cells, vdd, band, level, table):
    """A second VCO, with vctrl on an idle pump and the filter as in the loop, tied while it starts."""
    stop = GAIN_READ + 2.2 * DIVIDE / TARGET_HZ
    lines = head("pump bench: loaded VCO below the lock point", header, cells, vdd)
    lines += [
        "* IDLE PUMP AND FILTER",
        *[line for name, value in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd), ("loop_en", vdd))
          for line in (f"V{name} {name}_drive 0 {value}", f"R{name} {name}_drive {name} 1k")],
        "Xcp VDD 0 up upb dn dnb loop_en icp vpreset vctrl cp",
        "Xlpf vctrl 0 lpf",
        filter_start("vctrl", level),
        *hold(level, GAIN_HOLD),
        "",
        *oscillator(vdd, band),
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "save v(vctrl) v(vco_p) v(vco_n)",
        f"tran {RIPPLE_STEP:.4e} {stop:.6e} {GAIN_READ - 10e-9:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(vctrl) v(vco_p) v(vco_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transfer_deck(header, cells, vdd, vctrl, phases):
    """PFD, pump and filter with vctrl held, the net charge of the first pulse after loop_en at each phase error."""
    lines = head("pump bench: charge a cycle against phase error", header, cells, vdd)
    lines += clocks(vdd, 0)
    lines += [
        "Vloop_en loop_en_drive 0 PWL(0 0 0.5n 0 0.6n {0})".format(vdd),
        "Rloop_en loop_en_drive loop_en 1k",
        "",
        "* PFD, PUMP AND FILTER WITH VCTRL HELD",
        "Xpfd VDD 0 ref fb loop_en up upb dn dnb pfd",
        "Xcp VDD 0 up upb dn dnb loop_en icp vpreset vctrl cp",
        "Xlpf vctrl 0 lpf",
        f"Vhold hold 0 {vctrl:.5f}",
        "Rhold hold vctrl 1m",
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        "save i(Vhold) v(dn)",
    ]
    for index, phase in enumerate(phases):
        delay = 5e-9 + phase
        lines += [
            f"alter @Vfb[pulse] = [ 0 {FB_HIGH} {delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {REF_PERIOD / 2:.6e} "
            f"{REF_PERIOD:.6e} ]",
            f"tran {TRANSFER_STEP:.4e} {TRANSFER_TO + 0.5e-9:.6e}",
            "let charge = 1",
            "let valid = -1",
            f"meas tran charge integ i(Vhold) from={TRANSFER_FROM:.6e} to={TRANSFER_TO:.6e}",
            f"meas tran valid when v(dn)={vdd / 2} rise=1",
            "if valid < 0 | charge > 0.5",
            f"  echo transfer {index} failed",
            "else",
            f"  echo transfer {index} $&charge",
            "end",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def search_control(vdd, ref_delay, offset, slope, stop, table, vectors, filter_top="xlpf.c1_top", read=None):
    """The run stops after each reading of SEARCH, takes the charge a cycle over whole multiples of 32 tank periods
    from just before the reference edge, and moves the fb delay by next_offset. A tied reading is the charge that
    the ties took up, and a free one the drift of C1 between two such windows. Given read, the run ends just after
    the last of 2 WINDOW + 1 reference edges from there, counted on the edges so far, and echoes the first."""
    period = DIVIDE / TARGET_HZ
    lines = [
        "set num_threads=1",
        f"save {' '.join(vectors)}",
        "let broken = 0",
        f"let offset = {offset:.6e}",
        f"stop when time > {LEAD + 2 * period:.6e}",
        f"tran {RIPPLE_STEP:.4e} {stop:.6e}",
        "delete all",
        "let origin = -1",
        f"meas tran origin when v(ref)={vdd / 2} rise=1",
        "if origin < 0",
        "  let broken = 1",
        "  echo first_edge failed",
        "end",
    ]
    for index, (cycle, cycles, kind) in enumerate(SEARCH):
        windows = 1 if kind == "tied" else 2
        lines += [
            f"let when = origin + {cycle + windows * cycles + ALTER_AT} * {period:.6e}",
            "stop when time > $&when",
            "resume",
            "delete all",
            "let vd = v(vco_p) - v(vco_n)",
            "let edge = -1",
            "let first = -1",
            "let last = -1",
            "let charge = 1",
            f"meas tran edge when v(ref)={vdd / 2} rise={cycle + 1}",
            f"let start = edge - {LEAD:.6e}",
            "meas tran first when vd=0 rise=1 from=$&start",
            f"meas tran last when vd=0 rise={windows * DIVIDE * cycles + 1} from=$&start",
        ]
        if kind == "tied":
            lines += [
                "let tied = i(Vtie) + i(Vtie_c1)",
                "meas tran charge integ tied from=$&first to=$&last",
                f"let charge = charge / {cycles}",
            ]
        else:
            lines += [
                "let middle = -1",
                "let early = -1",
                "let late = -1",
                f"meas tran middle when vd=0 rise={DIVIDE * cycles + 1} from=$&start",
                f"meas tran early avg v({filter_top}) from=$&first to=$&middle",
                f"meas tran late avg v({filter_top}) from=$&middle to=$&last",
                "if middle < first | early < 0 | late < 0",
                "  let charge = 1",
                "else",
                f"  let charge = {FILTER_CAPACITANCE:.4e} * (late - early) / {cycles}",
                "end",
            ]
        lines += [
            "if broken > 0 | edge < 0 | first < start | last < first | abs(charge) > 1e-12",
            "  let broken = 1",
            f"  echo charge {index} failed",
            "else",
            f"  echo charge {index} $&charge",
            f"  echo offset {index} $&offset",
            f"  echo altered {index} $&when",
            f"  let move = -charge / {slope:.6e}",
            f"  if abs(move) > {LARGEST_MOVE:.6e}",
            "    let broken = 1",
            f"    echo offset {index + 1} failed",
            "  else",
            "    let offset = offset + move",
            f"    let delay = {ref_delay:.6e} + offset",
            "    altermod fb_delay rise_delay = $&delay",
            "    altermod fb_delay fall_delay = $&delay",
            "  end",
            "end",
        ]
    lines += [
        f"echo offset {len(SEARCH)} $&offset",
        "delete all",
    ]
    if read is not None:
        lines += [
            f"let period = (edge - origin) / {SEARCH[-1][0]}",
            f"let judged = origin + ceil(({read + LEAD:.6e} - origin) / period) * period",
            f"let finish = judged + {2 * WINDOW} * period + 1e-9",
            "echo judged $&judged",
            "stop when time > $&finish",
        ]
    lines += [
        "resume",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {' '.join(vectors)}",
    ]
    return lines


def ripple_deck(header, cells, vdd, band, vctrl, ref_delay, offset, slope, table):
    """The loop's analog path in lock: vctrl tied while the VCO starts and fb moves into balance, then free."""
    period = DIVIDE / TARGET_HZ
    stop = RIPPLE_READ + (2 * WINDOW + 1.3) * period
    vectors = ["v(vctrl)", "v(xlpf.c1_top)", "v(ref)", "v(vco_p)", "v(vco_n)", "i(Vtie)", "i(Vtie_c1)"]
    lines = head("pump bench: control ripple in lock", header, cells, vdd)
    lines += locked_clocks(vdd, ref_delay, offset)
    lines += [
        "Vloop_en loop_en_drive 0 PWL(0 0 0.5n 0 0.6n {0})".format(vdd),
        "Rloop_en loop_en_drive loop_en 1k",
        "",
        "* PFD, PUMP AND FILTER",
        "Xpfd VDD 0 ref fb loop_en up upb dn dnb pfd",
        "Xcp VDD 0 up upb dn dnb loop_en icp vpreset vctrl cp",
        "Xlpf vctrl 0 lpf",
        filter_start("vctrl", vctrl),
        *hold(vctrl, RIPPLE_HOLD),
        "",
        *oscillator(vdd, band),
        ".options klu",
        "",
        ".control",
        *search_control(vdd, ref_delay, offset, slope, stop, table, vectors, read=RIPPLE_READ),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(path, folder):
    done = ngspice.run(path, folder)
    print(f"{path.stem}: {done.cpu_seconds:.1f} CPU seconds", file=sys.stderr)
    return done.log


def tagged(text, tag, count):
    """Values echoed as 'tag index value', one for every index."""
    values = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == tag:
            if fields[2] == "failed":
                raise PumpError(f"{tag} {fields[1]}: the measurement failed")
            try:
                values[int(fields[1])] = float(fields[2])
            except ValueError:
                raise PumpError(f"{tag}: cannot read '{line.strip()}'") from None
    if sorted(values) != list(range(count)):
        raise PumpError(f"{tag}: {len(values)} of {count} values were printed")
    return [values[index] for index in range(count)]


def search_record(text, slope):
    """Offsets, charges and alteration times the run echoed, each move checked against next_offset."""
    if any(line.split()[:1] == ["first_edge"] for line in text.splitlines()):
        raise PumpError("the ripple run found no reference edge")
    charges = tagged(text, "charge", len(SEARCH))
    offsets = tagged(text, "offset", len(SEARCH) + 1)
    altered = tagged(text, "altered", len(SEARCH))
    for index in range(len(SEARCH)):
        expected = spur.next_offset(offsets[index], charges[index], slope, LARGEST_MOVE)
        if abs(offsets[index + 1] - expected) > 0.01e-12:
            raise PumpError(f"search step {index}: the run moved fb to {offsets[index + 1] * 1e12:.3f} ps where "
                            f"the rule gives {expected * 1e12:.3f} ps")
    return offsets, charges, altered


def judged_start(text, read=RIPPLE_READ):
    """Start of the judged windows, a quarter cycle before the first edge that the ripple run counted its end from."""
    found = [line.split() for line in text.splitlines() if line.split()[:1] == ["judged"]]
    if len(found) != 1 or len(found[0]) != 2:
        raise PumpError(f"the ripple run echoed its first judged edge {len(found)} times, not once")
    try:
        judged = float(found[0][1])
    except ValueError:
        raise PumpError(f"judged: cannot read '{' '.join(found[0])}'") from None
    if not read + LEAD <= judged <= read + LEAD + 1.01 * REF_PERIOD:
        raise PumpError(f"the ripple run counted the judged windows from {judged * 1e9:.3f} ns, not from the first "
                        f"edge after {(read + LEAD) * 1e9:.1f} ns")
    return judged - LEAD - REF_PERIOD / 4


def check_alterations(edges, altered, reference):
    """Every move of the fb delay must fall between a pulse and the next falling clock edge."""
    edges = numpy.asarray(edges, dtype=float)
    for when in altered:
        before = edges[edges <= when]
        if not len(before) or not LEAD <= when - before[-1] <= reference / 2 - LEAD:
            raise PumpError(f"the fb delay moved at {when * 1e9:.3f} ns, too near a clock edge")


def tuning_points(times, tank, vctrl, starts, periods):
    """Frequency and mean vctrl over the given number of tank periods from each start."""
    swings = waveform.crossings(times, tank, 0, "rise")
    if len(swings) < periods + 2:
        raise PumpError(f"the VCO gave {len(swings)} cycles, {periods + 2} are needed")
    smooth_t, smooth_v = spur.boxcar(times, vctrl, float(numpy.mean(numpy.diff(swings))))
    points = []
    for start in starts:
        first, last = spur.tank_span(swings, start, periods)
        points.append((periods / (last - first), spur.window_mean(smooth_t, smooth_v, first, last)))
    return points


def gain(folder, header, cells, vdd, band, level):
    deck = folder / "pump_gain.sp"
    table = folder / "pump_gain.txt"
    deck.write_text(gain_deck(header, cells, vdd, band, level, table.name))
    simulate(deck, folder)
    times, columns = waveform.read_table(table, ["v(vctrl)", "v(vco_p)", "v(vco_n)"])
    tank = columns["v(vco_p)"] - columns["v(vco_n)"]
    first = tuning_points(times, tank, columns["v(vctrl)"], [GAIN_READ], DIVIDE)[0]
    second_start = spur.tank_span(waveform.crossings(times, tank, 0, "rise"), GAIN_READ, DIVIDE)[1]
    second = tuning_points(times, tank, columns["v(vctrl)"], [second_start], DIVIDE)[0]
    return [first, second]


def ripple(folder, header, cells, vdd, band, vctrl, ref_delay, offset, slope):
    deck = folder / "pump_ripple.sp"
    table = folder / "pump_ripple.txt"
    deck.write_text(ripple_deck(header, cells, vdd, band, vctrl, ref_delay, offset, slope, table.name))
    text = simulate(deck, folder)
    offsets, charges, altered = search_record(text, slope)
    read = judged_start(text)
    times, columns = waveform.read_table(table, ["v(vctrl)", "v(xlpf.c1_top)", "v(ref)", "v(vco_p)", "v(vco_n)"])
    tank = columns["v(vco_p)"] - columns["v(vco_n)"]
    edges = waveform.crossings(times, columns["v(ref)"], vdd / 2, "rise")
    swings = waveform.crossings(times, tank, 0, "rise")
    if len(edges) < 2 or len(swings) < 32:
        raise PumpError(f"{len(edges)} reference edges and {len(swings)} oscillator cycles in the ripple run, too few")
    period = float(numpy.mean(numpy.diff(swings[-2 * WINDOW * DIVIDE:])))
    reference = locked_period(edges[edges >= read], period)
    check_alterations(edges, altered, reference)

    # The tank swing reaches vctrl through the varactors; a moving average over one tank period removes it
    smooth_t, smooth_v = spur.boxcar(times, columns["v(vctrl)"], period)
    starts = [edge - LEAD for edge in edges if edge - LEAD >= read]
    if len(starts) < 2 * WINDOW + 1 or starts[2 * WINDOW] > smooth_t[-1]:
        raise PumpError(f"the ripple run holds {len(starts)} cycles after {read * 1e9:.1f} ns, "
                        f"{2 * WINDOW + 1} are needed")
    windows = [starts[0], starts[WINDOW]]
    amplitudes = [spur.harmonic_amplitude(smooth_t, smooth_v, 1 / reference, start, WINDOW) for start in windows]
    return {
        "offsets": offsets,
        "charges": charges,
        "vco_ghz": 1e-9 / period,
        "amplitudes": amplitudes,
        "reference": reference,
        "points": tuning_points(times, tank, columns["v(vctrl)"], windows, WINDOW * DIVIDE),
        "drift": spur.window_drift(smooth_t, smooth_v, windows[0], reference, WINDOW),
        "filter_drift": spur.window_drift(times, columns["v(xlpf.c1_top)"], windows[0], reference, WINDOW),
    }


def locked_period(edges, tank_period, tolerance=0.002):
    """Mean reference period, checked against DIVIDE tank periods, since both clocks are counted off the tank."""
    edges = numpy.asarray(edges, dtype=float)
    if len(edges) < 2 or not tank_period > 0:
        raise PumpError(f"{len(edges)} reference edges and a tank period of {tank_period} give no reference period")
    spacings = numpy.diff(edges)
    reference = float(numpy.mean(spacings))
    expected = DIVIDE * tank_period
    if numpy.max(numpy.abs(spacings - expected)) > tolerance * expected:
        raise PumpError(f"reference edges {numpy.min(spacings) * 1e9:.4f} to {numpy.max(spacings) * 1e9:.4f} ns apart, "
                        f"not {DIVIDE} tank periods ({expected * 1e9:.4f} ns)")
    return reference


def balance_slope(phases, charges):
    """Charge a second of fb delay between the two transfer points around the balance."""
    order = numpy.argsort(phases)
    phases, charges = numpy.asarray(phases)[order], numpy.asarray(charges)[order]
    upper = int(numpy.clip(numpy.searchsorted(charges, 0), 1, len(charges) - 1))
    return float((charges[upper] - charges[upper - 1]) / (phases[upper] - phases[upper - 1]))


def run(folder, header, cells, vdd, corner, ref_delay=REF_DELAY):
    band = PRESETS[corner]["band"]
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    # HELD TUNING CURVE, FOR THE LOCK POINT
    deck = folder / "pump_vco.sp"
    deck.write_text(vco_deck(header, cells, vdd, band))
    frequencies = held_frequencies(simulate(deck, folder))
    vctrl, _ = spur.lock_point(LEVELS[:len(frequencies)], frequencies, TARGET_HZ)
    figures["lock_vctrl_v"] = vctrl

    # PUMP CURRENTS AND FIRST OFFSET AT THE LOCK POINT
    # The PFD starts cleared because loop_en rises just before the first edges, so the first cycle counts.
    phases = [-SWING, 0.0, SWING]
    deck = folder / "pump_transfer.sp"
    deck.write_text(transfer_deck(header, cells, vdd, vctrl, phases))
    charges = tagged(simulate(deck, folder), "transfer", len(phases))
    up = (charges[2] - charges[1]) / SWING
    down = (charges[1] - charges[0]) / SWING
    figures["icp_up_ua"] = up * 1e6
    figures["icp_dn_ua"] = down * 1e6
    figures["mismatch_pct"] = 200 * (up - down) / (up + down)
    figures["overlap_charge_fc"] = charges[1] * 1e15
    if not charges[0] < 0 < charges[2]:
        raise PumpError(f"the net charge does not change sign over +-{SWING * 1e9:.0f} ns: {charges}")
    offset = spur.zero_phase(phases, charges)
    slope = balance_slope(phases, charges)
    figures["transfer_offset_ps"] = offset * 1e12

    # BALANCED RIPPLE IN LOCK
    figures["ref_delay_ns"] = ref_delay * 1e9
    final = ripple(folder, header, cells, vdd, band, vctrl, ref_delay, offset, slope)
    for index, charge in enumerate(final["charges"]):
        figures[f"search_{index}_charge_fc"] = charge * 1e15
    figures["static_offset_ps"] = final["offsets"][-1] * 1e12
    figures["vco_ghz"] = final["vco_ghz"]
    figures["vctrl_drift_uv_per_cycle"] = final["drift"] * 1e6
    figures["c1_drift_uv_per_cycle"] = final["filter_drift"] * 1e6
    if not abs(final["filter_drift"]) < BALANCED:
        raise PumpError(f"C1 drifts {final['filter_drift'] * 1e6:.1f} uV a cycle in the judged windows, over "
                        f"{BALANCED * 1e6:.0f} uV, so the run is not in balance", figures)

    # LOADED GAIN BETWEEN THE BALANCED RUN AND A SECOND VCO BELOW IT
    low = gain(folder, header, cells, vdd, band, vctrl - GAIN_STEP)
    kvco, loaded_vctrl, change = spur.loaded_gain(final["points"], low, TARGET_HZ, GAIN_REACH, GAIN_SETTLED)
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["kvco_settle_pct"] = 100 * change
    figures["loaded_lock_vctrl_v"] = loaded_vctrl

    # SPUR
    spurs = [spur.spur_dbc(amplitude, kvco, 1 / final["reference"]) for amplitude in final["amplitudes"]]
    figures["ripple_uv"] = final["amplitudes"][1] * 1e6
    figures["spur_settle_db"] = spurs[1] - spurs[0]
    if abs(figures["spur_settle_db"]) > SETTLED_DB:
        raise PumpError(f"the spur moved {figures['spur_settle_db']:.2f} dB from one {WINDOW}-cycle window to the "
                        f"next, over {SETTLED_DB} dB, so the ripple has not settled", figures)
    figures["spur_dbc"] = max(spurs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference spur of the PFD, pump and filter in lock")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/pump")
    parser.add_argument("--ref-delay", type=float, default=REF_DELAY, help="ref delay after the counter, s")
    arguments = parser.parse_args(argv)

    if "SIGNOFF_NETLIST" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = cell_text(os.environ["SIGNOFF_NETLIST"])
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        vdd = CORNERS[arguments.corner][4]
        header = standalone_header(arguments.corner)
        corner = arguments.corner
        folder = Path(arguments.out).resolve()
        standalone_init(folder)
        cells = cell_text()

    try:
        figures = run(folder, header, cells, vdd, corner, arguments.ref_delay)
    except (PumpError, NgspiceError, waveform.MeasurementError) as error:
        print(f"pump: {error.args[0]}", file=sys.stderr)
        if len(error.args) > 1:
            for name, value in error.args[1].items():
                print(f"{name} = {value:.4g}")
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.3g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
