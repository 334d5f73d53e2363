import argparse
import sys
from pathlib import Path

import numpy

from sampling_clock import fingers, loop, waveform

ROOT = loop.ROOT
RAILS = ("VDD", "vddc")
TOP = ROOT / "spice/sampling_clock.spice"
METERED = "sampling_clock_metered.spice"
UNSET = -1000.0
BALANCE = 0.005   # largest gap between the meters on VDD and the supply's own current, as a share of it


class PowerError(Exception):
    pass


def metered_top(text):
    """The top level with a 0 V meter in every supply pin of every instance, and the meters' names in order.

    A supply pin is a VDD or vddc node ahead of an instance's first VSS; vddc as the regulator's output is not one.
    """
    lines, meters = [], []
    for line in text.splitlines():
        fields = line.split()
        # KLU stops the run as out of memory when a node has nothing but voltage sources on it, and VDD inside
        # the top level is left with only its meters, so it keeps 1 Gohm (1.8 nA) to VSS.
        if fields[:1] == [".ends"]:
            lines.append("rhold VDD VSS 1e9")
        if not fields or not fields[0].lower().startswith("x") or "VSS" not in fields:
            lines.append(line)
            continue
        instance = fields[0]
        ground = fields.index("VSS")
        for position in range(1, ground):
            rail = fields[position]
            if rail in RAILS:
                meter = f"vm_{instance}_{rail}".lower()
                lines.append(f"{meter} {rail} {rail}_{instance} 0")
                fields[position] = f"{rail}_{instance}"
                meters.append((meter, instance[1:], rail))
        lines.append(" ".join(fields))
    if not meters:
        raise PowerError("the top level has no instance with a VDD or vddc pin")
    return "\n".join(lines) + "\n", meters


def metered_deck(text, meters, top_path):
    """The loop deck with the metered top level, every meter saved, and each meter's mean over the power window."""
    include = f".include {TOP}"
    if include not in text:
        raise PowerError(f"the loop deck does not include {TOP}")
    text = text.replace(include, f".include {top_path}")

    saves = [line for line in text.splitlines() if line.startswith("save ") and "i(Vsupply)" in line]
    if len(saves) != 1:
        raise PowerError(f"the loop deck has {len(saves)} save lines with the supply current, not one")
    probes = " ".join(f"i(v.xdut.{meter})" for meter, _, _ in meters)
    text = text.replace(saves[0], f"{saves[0]} {probes}")

    measured = "meas tran supply_current avg i(Vsupply) from=$&power_from to=$&run_end"
    if measured not in text:
        raise PowerError("the loop deck has no supply current measurement")
    lines = [measured]
    for meter, _, _ in meters:
        lines += [f"let {meter} = {UNSET}",
                  f"meas tran {meter} avg i(v.xdut.{meter}) from=$&power_from to=$&run_end",
                  *loop.failed(f"{meter} < {UNSET + 1}", f"{meter} was not measured")]
    return text.replace(measured, "\n".join(lines))


def block_power(currents, meters, supply_current, vdd):
    """Power drawn from VDD by each block, in mW. Current on vddc is drawn from VDD through the follower,
    so the quiet rail's own share is its input current less all that its loads take."""
    if supply_current <= 0:
        raise PowerError(f"the supply delivers {supply_current:.4g} A")
    rails = {"VDD": 0.0, "vddc": 0.0}
    blocks = {}
    for meter, instance, rail in meters:
        if meter not in currents:
            raise PowerError(f"no current for {meter}")
        rails[rail] += currents[meter]
        blocks[instance] = blocks.get(instance, 0.0) + currents[meter]
    if abs(rails["VDD"] - supply_current) > BALANCE * supply_current:
        raise PowerError(f"the meters on VDD carry {rails['VDD'] * 1e3:.4f} mA and the supply "
                         f"{supply_current * 1e3:.4f} mA")
    if "vddc" not in blocks:
        raise PowerError("no meter on the quiet rail's input")
    blocks["vddc"] -= rails["vddc"]
    if blocks["vddc"] < 0:
        raise PowerError(f"the quiet rail's loads take {rails['vddc'] * 1e3:.4f} mA, more than its input")
    return {name: current * vdd * 1e3 for name, current in blocks.items()}, supply_current * vdd * 1e3


def read_run(path, columns):
    """The loop's table, with rows whose printed time repeats the one before dropped.

    wrdata prints time to 9 digits, and at a sharp edge ngspice can take steps far shorter than that."""
    path = Path(path)
    try:
        header = path.read_text().split("\n", 1)[0].split()
        data = numpy.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise PowerError(f"{path}: cannot be read ({error})") from None
    missing = [column for column in ("time", *columns) if column not in header]
    if missing or data.shape[1] != len(header):
        raise PowerError(f"{path}: no column {', '.join(missing)}" if missing else f"{path}: rows and header differ")
    times = data[:, header.index("time")]
    if numpy.any(numpy.diff(times) < 0):
        raise PowerError(f"{path}: time runs backwards")
    keep = numpy.concatenate(([True], numpy.diff(times) > 0))
    return times[keep], {column: data[keep, header.index(column)] for column in columns}, int(numpy.count_nonzero(~keep))


def settled(folder, vdd, run_end):
    """Largest edge offset over the judged window and the move of its mean from the window before, in ps."""
    times, columns, dropped = read_run(folder / "loop.txt", ("v(ref)", "v(fb)", "v(xdut.vddc)"))
    if abs(times[-1] - run_end) > 0.1e-9:
        raise PowerError(f"the table ends at {times[-1]:.6e} s, not at the run's end {run_end:.6e} s")
    tail = times > run_end - (2 * loop.WINDOW + 1.5) * loop.REF_PERIOD
    fb_level = loop.feedback_threshold(columns)
    offsets = waveform.edge_offsets(times[tail], columns["v(ref)"][tail], columns["v(fb)"][tail], vdd / 2, fb_level)
    drift = abs(waveform.window_drift(offsets, loop.WINDOW)) * 1e12
    return drift, float(numpy.max(numpy.abs(offsets[-loop.WINDOW:]))) * 1e12, dropped


def measure(folder, vdd, meters):
    log = (folder / "loop.log").read_text(errors="replace")
    currents = {meter: loop.logged(log, meter) for meter, _, _ in meters}
    supply_current = -loop.logged(log, "supply_current")
    blocks, total = block_power(currents, meters, supply_current, vdd)
    drift_ps, lock_ps, dropped = settled(folder, vdd, loop.logged(log, "loop_on") + loop.SETTLE)
    if drift_ps > loop.SETTLED * 1e12:
        raise PowerError(f"the phase error still moves {drift_ps:.1f} ps a window at the end of the run")
    figures = {f"power_{name}_mw": value for name, value in blocks.items()}
    figures.update({"power_mw": total, "lock_drift_ps": drift_ps, "lock_phase_ps": lock_ps,
                    "repeated_time_rows": dropped})
    return figures


def run(corner, folder, ilfd):
    process, vdd, temp = loop.CORNERS[corner]
    loop.standalone_init(folder)
    if not ilfd.exists():
        raise PowerError(f"{ilfd} is missing: run make netlists layout, then signoff extract signoff/ilfd.toml ilfd")
    merged = folder / "ilfd_extracted.spice"
    merged.write_text(fingers.merge(ilfd.read_text()))
    cells = ""
    for block in loop.BLOCKS:
        path = merged if block == "ilfd" else ROOT / "build/netlist" / f"{block}.spice"
        if not path.exists():
            raise PowerError(f"{path} is missing: run make netlists")
        cells += f".include {path}\n"

    top, meters = metered_top(TOP.read_text())
    (folder / METERED).write_text(top)
    header = loop.standalone_header(process, vdd, temp)
    preset = loop.PRESETS[corner]

    setting, op_cpu, nodeset = loop.operating_point(folder, metered_deck(
        loop.deck(header, cells, vdd, corner, preset, "loop.txt"), meters, folder / METERED))
    print(f"power: operating point found with {setting} stepping", file=sys.stderr)
    path = folder / "loop.sp"
    path.write_text(metered_deck(loop.deck(header, cells, vdd, corner, preset, "loop.txt", nodeset),
                                 meters, folder / METERED))
    seconds, cpu, _ = loop.ngspice(path, folder)
    figures = measure(folder, vdd, meters)
    figures.update({"ngspice_minutes": seconds / 60, "ngspice_cpu_minutes": (cpu + op_cpu) / 60})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply power of each block in the locked transistor loop")
    parser.add_argument("--corner", default="tt", choices=sorted(loop.CORNERS))
    parser.add_argument("--out", type=Path, default=None)
    parser.add_argument("--ilfd", type=Path, default=ROOT / "build/extracted/ilfd.spice",
                        help="extracted ILFD netlist (signoff extract signoff/ilfd.toml ilfd)")
    parser.add_argument("--measure-only", action="store_true", help="read a finished run in --out again")
    arguments = parser.parse_args(argv)
    folder = (arguments.out or ROOT / "build/power" / arguments.corner).resolve()
    try:
        if arguments.measure_only:
            figures = measure(folder, loop.CORNERS[arguments.corner][1], metered_top(TOP.read_text())[1])
        else:
            figures = run(arguments.corner, folder, arguments.ilfd)
    except (PowerError, loop.LoopError, waveform.MeasurementError, fingers.FingerError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
