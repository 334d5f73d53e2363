import argparse
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy

from sampling_clock import spur, waveform
from sampling_clock.loop import PRESETS, standalone_init

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "vddc", "pfd", "cp", "lpf", "vco", "ilfd", "ilfd_dac")
REF_HZ = 45e6
REF_PERIOD = 1 / REF_HZ
TARGET_HZ = 1.44e9
FB_HIGH = 1.5        # fb comes from the divider on vddc
CLOCK_EDGE = 100e-12

# VCO GAIN RUN
LEVELS = (0.6, 0.85, 1.1, 1.35)
VCO_START = 120e-9   # first level, long enough for the tank and tail to settle
VCO_LEVEL = 45e-9    # every later level
VCO_COUNT = 20       # cycles counted at the end of each level
VCO_STEP = 12e-12

# TRANSFER RUNS
SWING = 2e-9         # phase errors for the pump currents
TRANSFER_STEP = 5e-12
TRANSFER_FROM = 2.5e-9   # loop_en is up at 0.6 ns and the earliest fb edge comes at 3 ns
TRANSFER_TO = 12.5e-9    # the latest pulse ends near 7.5 ns

# RIPPLE RUN
RIPPLE_CYCLES = 14
WINDOW = 4           # reference cycles in each of the two windows compared
RIPPLE_STEP = 13.9e-12  # 50 steps of the tank period
LEAD = 2e-9          # each cycle read from just before its reference edge
SETTLED_DB = 2.0     # largest change of the spur between the last two windows
DIVIDE = 32
COUNT_DELAY = 1e-9   # in the tank's bridge and again in the counter

# ref delay on top of the bridge and the counter, the worst of four phases 86.8 ps apart at each corner
TANK_DELAY = {"tt": 1.2604e-9, "ss": 1.0868e-9, "ff": 1.0868e-9}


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
    process, res, cap, parameters, vdd, temp = CORNERS[corner]
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {kit}/continuous/parameters_fet_{process}.spice",
             f".include {kit}/continuous/parameters_res_{parameters}.spice",
             f".include {kit}/continuous/parameters_cap_{parameters}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {kit}/continuous/models_{part}.spice")
    lines += [f".include {kit}/corners/{process}.spice",
              f".include {kit}/corners/{process}/specialized_cells.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}.spice",
              f".include {kit}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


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


def clocks(vdd, fb_delay):
    return [
        "* CLOCKS",
        f"Vref ref_drive 0 PULSE(0 {vdd} 5n {CLOCK_EDGE} {CLOCK_EDGE} {REF_PERIOD / 2:.6e} {REF_PERIOD:.6e})",
        f"Vfb fb_drive 0 PULSE(0 {FB_HIGH} {5e-9 + fb_delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} {REF_PERIOD / 2:.6e} "
        f"{REF_PERIOD:.6e})",
        "Rref ref_drive ref 200",
        "Rfb fb_drive fb 200",
    ]


def locked_clocks(vdd, tank_delay, fb_delay):
    """ref and fb divided from the tank itself, so that the tank meets every pump pulse at one phase, as in lock."""
    return [
        "* CLOCKS DIVIDED FROM THE TANK",
        "Atank [%vd(vco_p vco_n)] [tank_d] tank_adc",
        f".model tank_adc adc_bridge(in_low=-0.05 in_high=0.05 rise_delay={COUNT_DELAY} fall_delay={COUNT_DELAY})",
        "Adivide tank_d divided divide",
        f".model divide d_fdiv(div_factor={DIVIDE} high_cycles={DIVIDE // 2} i_count=0 rise_delay={COUNT_DELAY} "
        f"fall_delay={COUNT_DELAY})",
        "Aref_delay divided ref_d ref_delay",
        f".model ref_delay d_buffer(rise_delay={tank_delay:.6e} fall_delay={tank_delay:.6e})",
        "Afb_delay divided fb_d fb_delay",
        f".model fb_delay d_buffer(rise_delay={tank_delay + fb_delay:.6e} fall_delay={tank_delay + fb_delay:.6e})",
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
    lines = head("pump bench: VCO gain at the lock band", header, cells, vdd)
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
        f"tran {VCO_STEP:.4e} {ends[-1]:.6e} {VCO_START / 2:.6e}",
        "let vd = v(vco_p) - v(vco_n)",
    ]
    for index, end in enumerate(ends):
        window = end - 25e-9
        lines += [
            "let first = -1",
            "let last = -1",
            f"meas tran first when vd=0 fall=1 from={window:.6e}",
            f"meas tran last when vd=0 fall={VCO_COUNT + 1} from={window:.6e}",
            "let load = 1",
            f"meas tran load avg i(Vvctrl) from={window:.6e} to={end:.6e}",
            "if first < 0 | last < first | load > 0.5",
            f"  echo vco_level {index} failed",
            f"  echo vco_load {index} failed",
            "else",
            f"  let frequency = {VCO_COUNT} / (last - first)",
            f"  echo vco_level {index} $&frequency",
            "  let drawn = -load",
            f"  echo vco_load {index} $&drawn",
            "end",
        ]
    lines += [".endc", ".end"]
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
        "",
        ".control",
        "set num_threads=1",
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


def ripple_deck(header, cells, vdd, band, vctrl, tank_delay, offset, table, cycles):
    """The loop's analog path in lock: fb at the pump's static offset, vctrl loaded by the running VCO."""
    # the first ref edge comes near 8 ns, once the tank swings
    stop = 10e-9 + (cycles + 1) * REF_PERIOD
    keep = max(0.0, stop - (2 * WINDOW + 1.6) * REF_PERIOD)
    lines = head("pump bench: control ripple in lock", header, cells, vdd)
    lines += locked_clocks(vdd, tank_delay, offset)
    lines += [
        "Vloop_en loop_en_drive 0 PWL(0 0 0.5n 0 0.6n {0})".format(vdd),
        "Rloop_en loop_en_drive loop_en 1k",
        "",
        "* PFD, PUMP AND FILTER",
        "Xpfd VDD 0 ref fb loop_en up upb dn dnb pfd",
        "Xcp VDD 0 up upb dn dnb loop_en icp vpreset vctrl cp",
        "Xlpf vctrl 0 lpf",
        f".ic v(vctrl)={vctrl:.5f} v(xlpf.r_mid)={vctrl:.5f} v(xlpf.c1_top)={vctrl:.5f}",
        "",
        *oscillator(vdd, band),
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"tran {RIPPLE_STEP:.4e} {stop:.6e} {keep:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(vctrl) v(ref) v(vco_p) v(vco_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(path, folder):
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / (path.stem + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / (path.stem + ".log")).read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "doAnalyses: TRAN" in text:
        raise PumpError(f"ngspice failed on {path.name} (exit {done.returncode}); see {folder / (path.stem + '.log')}")
    ended = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = ended.ru_utime + ended.ru_stime - began.ru_utime - began.ru_stime
    print(f"{path.stem}: {seconds:.1f} CPU seconds", file=sys.stderr)
    return text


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


def ripple(folder, header, cells, vdd, band, vctrl, tank_delay, offset, kvco, name, cycles):
    deck = folder / f"{name}.sp"
    table = folder / f"{name}.txt"
    deck.write_text(ripple_deck(header, cells, vdd, band, vctrl, tank_delay, offset, table.name, cycles))
    ngspice(deck, folder)
    times, columns = waveform.read_table(table, ["v(vctrl)", "v(ref)", "v(vco_p)", "v(vco_n)"])
    edges = waveform.crossings(times, columns["v(ref)"], vdd / 2, "rise")
    swings = waveform.crossings(times, columns["v(vco_p)"] - columns["v(vco_n)"], 0, "rise")
    if len(edges) < 2 or len(swings) < 32:
        raise PumpError(f"{len(edges)} reference edges and {len(swings)} oscillator cycles in the kept part of "
                        f"{name}, too few")
    period = float(numpy.mean(numpy.diff(swings)))
    reference = locked_period(edges, period)

    # The tank swing reaches vctrl through the varactors; a moving average over one tank period removes it
    smooth_t, smooth_v = spur.boxcar(times, columns["v(vctrl)"], period)
    starts = [edge - LEAD for edge in edges
              if edge - LEAD >= smooth_t[0] and edge - LEAD + WINDOW * reference <= smooth_t[-1]]
    if len(starts) < WINDOW + 1:
        raise PumpError(f"{len(starts)} usable reference edges in the kept part of {name}, {WINDOW + 1} are needed")
    before, last = starts[-WINDOW - 1], starts[-1]
    levels = [float(numpy.mean(smooth_v[(smooth_t >= start) & (smooth_t < start + WINDOW * reference)]))
              for start in (before, last)]

    # Any drift left is taken out as a straight line, because a ramp has a fundamental of its own
    slope = (levels[1] - levels[0]) / (WINDOW * reference)
    smooth_v = smooth_v - slope * (smooth_t - before)
    amplitudes = [spur.harmonic_amplitude(smooth_t, smooth_v, 1 / reference, start, WINDOW) for start in (before, last)]
    return {
        "vco_ghz": 1e-9 / period,
        "amplitude": amplitudes[1],
        "drift": slope * reference,
        "spurs": [spur.spur_dbc(amplitude, kvco, 1 / reference) for amplitude in amplitudes],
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


def run(folder, header, cells, vdd, corner):
    band = PRESETS[corner]["band"]
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}

    # VCO GAIN AT THE LOCK BAND
    deck = folder / "pump_vco.sp"
    deck.write_text(vco_deck(header, cells, vdd, band))
    log = ngspice(deck, folder)
    frequencies = tagged(log, "vco_level", len(LEVELS))
    vctrl, kvco = spur.lock_point(LEVELS, frequencies, TARGET_HZ)
    drawn = float(numpy.interp(vctrl, LEVELS, tagged(log, "vco_load", len(LEVELS))))
    figures["lock_vctrl_v"] = vctrl
    figures["kvco_mhz_per_v"] = kvco / 1e6
    figures["vco_load_na"] = drawn * 1e9

    # PUMP CURRENTS AND STATIC OFFSET AT THE LOCK POINT
    # The PFD starts cleared because loop_en rises just before the first edges, so the first cycle counts.
    phases = [-SWING, 0.0, SWING]
    deck = folder / "pump_transfer.sp"
    deck.write_text(transfer_deck(header, cells, vdd, vctrl, phases))
    charges = tagged(ngspice(deck, folder), "transfer", len(phases))
    up = (charges[2] - charges[1]) / SWING
    down = (charges[1] - charges[0]) / SWING
    figures["icp_up_ua"] = up * 1e6
    figures["icp_dn_ua"] = down * 1e6
    figures["mismatch_pct"] = 200 * (up - down) / (up + down)
    figures["overlap_charge_fc"] = charges[1] * 1e15

    # In lock the pump also feeds what the oscillator draws from vctrl
    balance = [charge - drawn * REF_PERIOD for charge in charges]
    if not balance[0] < 0 < balance[2]:
        raise PumpError(f"the net charge does not change sign over +-{SWING * 1e9:.0f} ns: {balance}")
    offset = spur.zero_phase([-SWING, 0.0, SWING], balance)
    figures["static_offset_ps"] = offset * 1e12

    # RIPPLE IN LOCK
    # The start of the VCO pushes charge onto vctrl for about ten cycles, so the worse window is printed
    figures["tank_delay_ns"] = TANK_DELAY[corner] * 1e9
    final = ripple(folder, header, cells, vdd, band, vctrl, TANK_DELAY[corner], offset, kvco, "pump_ripple",
                   RIPPLE_CYCLES)
    figures["vco_ghz"] = final["vco_ghz"]
    figures["ripple_uv"] = final["amplitude"] * 1e6
    figures["vctrl_drift_uv_per_cycle"] = final["drift"] * 1e6
    figures["spur_settle_db"] = final["spurs"][1] - final["spurs"][0]
    if abs(figures["spur_settle_db"]) > SETTLED_DB:
        raise PumpError(f"the spur moved {figures['spur_settle_db']:.2f} dB from one {WINDOW}-cycle window to the "
                        f"next, over {SETTLED_DB} dB, so the ripple has not settled", figures)
    figures["spur_dbc"] = max(final["spurs"])
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reference spur of the PFD, pump and filter in lock")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--out", default="build/pump")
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
        folder = Path(arguments.out)
        standalone_init(folder)
        cells = cell_text()

    try:
        figures = run(folder, header, cells, vdd, corner)
    except (PumpError, waveform.MeasurementError) as error:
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
