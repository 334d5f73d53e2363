import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy

from sampling_clock import waveform

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("bias", "vddc", "pfd", "cp", "lpf", "vco", "ilfd", "ilfd_dac", "tapbuf", "tspc_div2", "outbuf")
REF_HZ = 45e6
REF_PERIOD = 1 / REF_HZ
PHASE_STEP = 1e-9
STEP = 1 / (50 * 1.44e9)
OUTPUTS = tuple(f"v({name})" for name in waveform.PHASES)

# Preset band of each corner: the band of the vco bench's tuning table whose frequency at 0.9 V is nearest 1.44 GHz,
# as the band search picks it with vctrl at the pump's preset. Trim 8 sits inside the ring's lock range at every
# corner, and vctrl starts at the pump's preset.
PRESETS = {
    "tt": {"band": 2, "trim": 8},
    "ss": {"band": 1, "trim": 8},
    "ff": {"band": 4, "trim": 8},
}

# Outside sign-off: process, supply and temperature of each corner
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 85), "ff": ("ff", 1.89, -40)}

# Operating point. At ff the default gmin and source stepping fail with the VCO off and hand over to the
# transient method, which did not finish in 30 CPU-minutes; more steps reach it there. At tt and ss the
# default stepping finds it, and the same extra steps sent ss into the transient method instead.
STEPPING = {"ff": "gminsteps=50 srcsteps=50"}

START = 400e-9    # pump off while the VCO, ring and divider start
SETTLE = 2.5e-6   # pump on, time to settle after the phase step
WINDOW = 10       # reference cycles judged at the end
SETTLED = 5e-12   # largest move of the mean phase error from the window before to the judged one


class LoopError(Exception):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


def standalone_init(folder):
    """The kit's models bin by finger width only under HSPICE compatibility, which sign-off sets for its own runs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())


def standalone_header(process, vdd, temp):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return f".lib {library} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def setting(corner, out):
    """Header, leaf cells and run folder: sign-off's when it runs the bench, otherwise a stand-alone corner."""
    if "SIGNOFF_NETLIST" in os.environ:
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), cell_text(BLOCKS, os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    process, vdd, temp = CORNERS[corner]
    folder = Path(out)
    standalone_init(folder)
    return standalone_header(process, vdd, temp), cell_text(BLOCKS), folder


def cell_text(transistors, netlist=None):
    """The leaf cells: the sign-off netlist, or a mix of xschem netlists and behavioural stand-ins."""
    if netlist is not None:
        return f".include {netlist}\n"
    lines = []
    if set(BLOCKS) - set(transistors):
        lines.append(f".include {ROOT}/spice/behavioural/digital.spice")
    for block in BLOCKS:
        if block in transistors:
            path = ROOT / "build/netlist" / f"{block}.spice"
            if not path.exists():
                raise LoopError(f"{path} is missing: run make netlists")
        else:
            path = ROOT / "spice/behavioural" / f"{block}.spice"
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def pwl(edges, vdd, rise=100e-12):
    """A clock that rises at each edge time and falls half a reference period later, or sooner where edges crowd."""
    points = ["0 0"]
    for edge, following in zip(edges, list(edges[1:]) + [edges[-1] + REF_PERIOD]):
        fall = edge + min(REF_PERIOD, following - edge) / 2
        points += [f"{edge:.9e} 0", f"{edge + rise:.9e} {vdd}", f"{fall:.9e} {vdd}", f"{fall + rise:.9e} 0"]
    return "PWL(" + " ".join(points) + ")"


def bits(name, value, width, vdd):
    lines = []
    for bit in range(width):
        level = vdd if value >> bit & 1 else 0
        lines.append(f"V{name}{bit} {name}{bit}_drive 0 {level}")
        lines.append(f"R{name}{bit} {name}{bit}_drive {name}{bit} 1k")
    return lines


def deck(header, cells, vdd, corner, preset, ref_edges, loop_on, stop, table, power_window=None):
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
        f"Vref ref_drive 0 {pwl(ref_edges, vdd)}",
        "Rref ref_drive ref 50",
        f"Vvco_en vco_en_drive 0 PWL(0 0 1n 0 1.1n {vdd})",
        "Rvco_en vco_en_drive vco_en 1k",
        f"Vloop_en loop_en_drive 0 PWL(0 0 {loop_on:.9e} 0 {loop_on + 100e-12:.9e} {vdd})",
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
        ".ic v(xdut.vco_p)=1.0 v(xdut.vco_n)=0.8",
        f".options klu {STEPPING.get(corner, '')}".rstrip(),
        "",
        ".control",
        "set num_threads=1",
        f"tran {STEP:.4e} {stop:.6e}",
    ]
    if power_window:
        lines.append(f"meas tran supply_current avg i(Vsupply) from={power_window[0]:.6e} to={power_window[1]:.6e}")
        lines.append("echo supply_current_a = $&supply_current")
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} v(ref) v(fb) v(xdut.vctrl) v(xdut.vddc) {' '.join(OUTPUTS)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ngspice(path, folder):
    began = time.monotonic()
    with open(folder / (path.stem + ".log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / (path.stem + ".log")).read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Error" in text and "tran" not in text:
        raise LoopError(f"ngspice failed on {path.name} (exit {done.returncode}); see {folder / (path.stem + '.log')}")
    return time.monotonic() - began, text


def feedback_threshold(columns):
    return float(numpy.median(columns["v(xdut.vddc)"])) / 2


def run(folder, header, cells, vdd, corner):
    preset = PRESETS[corner]
    folder.mkdir(parents=True, exist_ok=True)

    # PASS 1: pump off, find the feedback edges at the preset
    free_edges = list(numpy.arange(REF_PERIOD / 4, START, REF_PERIOD))
    first = folder / "loop_start.sp"
    first.write_text(deck(header, cells, vdd, corner, preset, free_edges, 2 * START, START, "loop_start.txt"))
    start_seconds, _ = ngspice(first, folder)
    times, columns = waveform.read_table(folder / "loop_start.txt", ["v(fb)", "v(xdut.vddc)"])
    fb_edges = waveform.crossings(times, columns["v(fb)"], feedback_threshold(columns), "rise")
    if numpy.count_nonzero(fb_edges > START / 2) < 4:
        raise LoopError(f"the divider gave {len(fb_edges)} feedback edges in the start run, too few in its second half")
    spacing = numpy.diff(fb_edges)
    if numpy.ptp(spacing[-3:]) > 0.01 * REF_PERIOD:
        raise LoopError(f"the feedback period still moves at the end of the start run: {spacing[-3:]}")

    # PASS 2: reference 1 ns ahead of every feedback edge, pump on after the last aligned one
    # The PFD is held in reset until loop_en rises, so the pump sees the 1 ns step alone.
    ref_edges = [edge - PHASE_STEP for edge in fb_edges[:-1]]
    loop_on = fb_edges[-2] + 2e-9
    stop = loop_on + SETTLE
    ref_edges += list(ref_edges[-1] + REF_PERIOD * numpy.arange(1, int((stop - ref_edges[-1]) / REF_PERIOD) + 1))
    window = (stop - WINDOW * REF_PERIOD, stop)
    second = folder / "loop_lock.sp"
    second.write_text(deck(header, cells, vdd, corner, preset, ref_edges, loop_on, stop, "loop_lock.txt", window))
    lock_seconds, log = ngspice(second, folder)

    current = [line.split("=")[1] for line in log.splitlines() if line.startswith("supply_current_a =")]
    if not current:
        raise LoopError("the supply current was not measured")
    power_mw = -float(current[-1]) * vdd * 1e3

    times, columns = waveform.read_table(folder / "loop_lock.txt", ["v(ref)", "v(fb)", "v(xdut.vctrl)", "v(xdut.vddc)", *OUTPUTS])
    fb_level = feedback_threshold(columns)

    # Phase record for the plot; cycles may slip while the loop acquires, so pairs are taken loosely here
    ref_rise = waveform.crossings(times, columns["v(ref)"], vdd / 2, "rise")
    fb_rise = waveform.crossings(times, columns["v(fb)"], fb_level, "rise")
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
    figures = {
        "power_mw": power_mw,
        "ngspice_minutes": (start_seconds + lock_seconds) / 60,
        "vctrl_final_v": float(numpy.interp(stop, times, columns["v(xdut.vctrl)"])),
        "lock_drift_ps": drift * 1e12,
    }

    # MODEL COMPARISON
    # The model is fitted at this corner and started in this run's state; its phase error is compared cycle by cycle.
    # The model's block runs build on this module, so they are imported here.
    from sampling_clock import blocks, model
    try:
        params, cpu = blocks.fit_step(header, cells, vdd, corner, folder / "model", preset["band"], preset["trim"])
        recorded = numpy.loadtxt(folder / "loop_phase.txt", skiprows=1, ndmin=2)
        aligned = recorded[0, 0] - REF_PERIOD + PHASE_STEP
        error_pct, model_errors = model.model_error_pct(params, recorded[:, 1], preset["band"], preset["trim"],
                                                        PHASE_STEP, aligned)
    except (blocks.BlockError, ValueError, OSError) as error:
        raise LoopError(f"model comparison: {error}", figures) from None
    with open(folder / "model_phase.txt", "w") as record:
        record.write("time_s transistor_s model_s\n")
        for row, value in zip(recorded, model_errors):
            record.write(f"{row[0]:.6e} {row[1]:.6e} {value:.6e}\n")
    figures["model_error_pct"] = error_pct
    figures["model_cpu_minutes"] = sum(cpu.values()) / 60
    figures["model_c2_pf"] = params.c2_f * 1e12

    # A phase error still moving at the end of the run is no lock figure
    if drift > SETTLED:
        raise LoopError(f"the phase error still moves {drift * 1e12:.1f} ps from one {WINDOW}-cycle window to the "
                        f"next at the end of the run, over {SETTLED * 1e12:.0f} ps, so it has not settled", figures)
    figures["lock_phase_ps"] = float(numpy.max(numpy.abs(last))) * 1e12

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
    arguments = parser.parse_args(argv)

    if "SIGNOFF_NETLIST" in os.environ and arguments.transistors is None:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = cell_text(BLOCKS, os.environ["SIGNOFF_NETLIST"])
        vdd, corner = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        process, vdd, temp = CORNERS[arguments.corner]
        transistors = [] if not arguments.transistors else arguments.transistors.split(",")
        if unknown := set(transistors) - set(BLOCKS) - {"all"}:
            parser.error(f"unknown blocks: {sorted(unknown)}")
        header = standalone_header(process, vdd, temp)
        cells = cell_text(BLOCKS if "all" in transistors else transistors)
        corner = arguments.corner
        folder = Path(arguments.out)
        standalone_init(folder)

    try:
        figures = run(folder, header, cells, vdd, corner)
    except (LoopError, waveform.MeasurementError) as error:
        for name, value in getattr(error, "figures", {}).items():
            print(f"{name} = {value:.4g}")
        print(f"loop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
