import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from sampling_clock import bench, ngspice, waveform
from sampling_clock.ngspice import NgspiceError

ROOT = bench.ROOT
VCO_HZ = 1.44e9
# Edge times are taken at 100 steps a cycle. At 200 the worst edge moved by 0.5 % at tt and 0.2 % at ss.
STEP = 1 / (100 * VCO_HZ)
FREQUENCY_STEP = 1 / (50 * VCO_HZ)  # pushing
RIPPLE_HZ = 10e6
RIPPLE_PP = 18e-3
SETTLE = 40e-9                      # VCO start, ring lock and the rail's load step
TWIN_SETTLE = 30e-9                 # the twin takes out the start-up drift, so only the tank's start is waited for
PERIODS = 2.1                       # ripple periods judged on the edges
# The pushing fit moves by up to 6 % with the window at tt, so the twins keep the longer one.
TWIN_PERIODS = 2.5
DRIFT_LIMIT = 2e-12                 # slow delay drift allowed in one ripple period
VCTRL = 0.9                         # the pump's preset, near the lock point of the preset band
TRIM = 8


class SupplyError(Exception):
    pass


# CORNER FROM THE HEADER

def settings(header):
    """Corner, supply and temperature of a sign-off or stand-alone header."""
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\s*\.temp\s+([0-9.eE+-]+)", header, re.MULTILINE | re.IGNORECASE)
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner is None:
        named = re.search(r"^\s*\.lib\s+\S+\s+(\w+)", header, re.MULTILINE) or re.match(r"\*\s*(\w+)", header)
        corner = named.group(1) if named else None
    if vdd is None or temp is None or corner is None:
        raise SupplyError("the header gives no corner, .param vdd or .temp")
    if corner not in bench.PRESETS:
        raise SupplyError(f"no preset band for corner '{corner}'")
    return corner, float(vdd.group(1)), float(temp.group(1))


# DECK PARTS

def level(name, high, supply):
    return [f"R{name} {name} {supply if high else 0} 1k"]


def oscillator(tag, supply, band, vctrl=VCTRL):
    """VCO, coil and bias with the loop filter on vctrl; every logic input is tied through 1k to its rail."""
    p, n = f"vco_p_{tag}", f"vco_n_{tag}"
    lines = [f"* OSCILLATOR {tag.upper()}"]
    lines += level(f"en_{tag}", True, supply)
    for bit in range(3):
        lines += level(f"b{bit}_{tag}", band >> bit & 1, supply)
    lines += [
        f"Xbias_{tag} {supply} 0 en_{tag} icp_{tag} vtail_{tag} vvar1_{tag} vvar2_{tag} vvar3_{tag} vpreset_{tag} bias",
        # pump reference diode, the load on icp in the loop
        f"Xpump_{tag} icp_{tag} icp_{tag} {supply} {supply} sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10 ad=29 as=34.8 "
        "pd=202.9 ps=243.5 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0",
        # The filter holds vctrl as in the loop; 1 Mohm only sets its DC level, far below the loop bandwidth.
        f"Vctl_{tag} hold_{tag} 0 {vctrl}",
        f"Rhold_{tag} hold_{tag} vctrl_{tag} 1meg",
        f"Xlpf_{tag} vctrl_{tag} 0 lpf",
        f"Xvco_{tag} {supply} 0 vctrl_{tag} b0_{tag} b1_{tag} b2_{tag} vtail_{tag} vvar1_{tag} vvar2_{tag} vvar3_{tag} {p} {n} vco",
        f"Xcoil_{tag} {p} {n} 0 coil",
        f".ic v({p})=1.0 v({n})=0.8",
        "",
    ]
    return lines


def divider(tag, supply, p, n, outputs=True):
    """Quiet rail, ILFD at trim code 8 and, with outputs, the taps, the first divider stage and both output buffers."""
    lines = [f"* DIVIDER {tag.upper()}", f"Xrail_{tag} {supply} 0 vddc_cell_{tag} vddc", f"Vrail_{tag} vddc_cell_{tag} vddc_{tag} 0"]
    for bit in range(4):
        lines += level(f"t{bit}_{tag}", TRIM >> bit & 1, supply)
    q = [f"q{phase}_{tag}" for phase in (0, 90, 180, 270)]
    lines += [
        f"Xdac_{tag} vddc_{tag} 0 t0_{tag} t1_{tag} t2_{tag} t3_{tag} vbn_{tag} vbp_{tag} ilfd_dac",
        f"Xilfd_{tag} vddc_{tag} 0 {p} {n} vbp_{tag} vbn_{tag} {' '.join(q)} ilfd",
    ]
    if outputs:
        for phase, node in zip((0, 90, 180, 270), q):
            lines.append(f"Xtap{phase}_{tag} vddc_{tag} 0 {node} tap{phase}_{tag} tapbuf")
        lines += [
            f"Xdiv_{tag} vddc_{tag} 0 tap0_{tag} div2_{tag} tspc_div2",
            f"Xout0_{tag} {supply} vddc_{tag} 0 {q[0]} {q[2]} clk0_{tag} clk180_{tag} outbuf",
            f"Xout90_{tag} {supply} vddc_{tag} 0 {q[1]} {q[3]} clk90_{tag} clk270_{tag} outbuf",
        ]
        lines += [f"Cload_{name}_{tag} {name}_{tag} 0 200f" for name in waveform.PHASES]
    # Release the ring from a skewed state, so it never waits at its balanced point.
    lines += [f".ic v({q[0]})=0 v({q[1]})=0 v({q[2]})=1.2 v({q[3]})=1.2", ""]
    return lines


def includes(cells):
    return [cells.rstrip(), f".include {ROOT}/spice/coil.spice"]


# MEASUREMENTS

def oscillator_edges(times, positive, negative):
    """Rising zero crossings of the differential tank voltage."""
    edges = waveform.crossings(times, np.asarray(positive) - np.asarray(negative), 0.0, "rise")
    if len(edges) < 10:
        raise SupplyError(f"the VCO crosses zero {len(edges)} times, it is not oscillating")
    return edges


def edge_delays(vco_edges, edges, ratio=2):
    """Delay of each output edge after the VCO, in seconds, up to a constant. Every edge must come ratio VCO cycles
    after the one before, as from a locked divider."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges > vco_edges[0]) & (edges < vco_edges[-1])]
    if len(edges) < 4:
        raise SupplyError(f"{len(edges)} output edges within the VCO record")
    cycles = np.interp(edges, vco_edges, np.arange(len(vco_edges), dtype=float))
    steps = np.diff(cycles)
    if np.any(np.abs(steps - ratio) > 0.05):
        where = edges[1:][np.abs(steps - ratio) > 0.05][0]
        raise SupplyError(f"an output edge near {where:.6g} s is not {ratio} VCO cycles after the one before: the ring is not locked")
    period = float(np.mean(np.diff(vco_edges)))
    offset = cycles - ratio * np.arange(len(cycles))
    return edges, (offset - np.mean(offset)) * period


def modulation(times, values, frequency, harmonics=2, order=2):
    """Fit a slow drift (polynomial) and a periodic part at the ripple frequency to values sampled at times.
    Returns the periodic part's peak to peak, the fundamental as cos and sin amplitudes, and the drift across the record."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1:
        raise SupplyError(f"{values.shape} values against {times.shape} times")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise SupplyError("a time or value is not a number")
    span = times[-1] - times[0] if len(times) else 0.0
    if span * frequency < 2:
        raise SupplyError(f"the record spans {span * frequency:.2f} ripple periods, at least 2 are needed")
    if len(times) < 4 * (order + 1 + 2 * harmonics):
        raise SupplyError(f"{len(times)} samples are too few for the fit")

    scaled = (times - times[0]) / span * 2 - 1
    columns = [scaled ** power for power in range(order + 1)]
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * frequency * times
        columns += [np.cos(angle), np.sin(angle)]
    matrix = np.array(columns).T
    solution, *_ = np.linalg.lstsq(matrix, values, rcond=None)

    grid = np.linspace(0, 1 / frequency, 400, endpoint=False)
    periodic = np.zeros_like(grid)
    for harmonic in range(1, harmonics + 1):
        cosine, sine = solution[order + 2 * harmonic - 1], solution[order + 2 * harmonic]
        periodic += cosine * np.cos(2 * np.pi * harmonic * frequency * grid) + sine * np.sin(2 * np.pi * harmonic * frequency * grid)
    drift = np.polyval(solution[order::-1], 1.0) - np.polyval(solution[order::-1], -1.0)
    residual = values - matrix @ solution
    return {
        "pp": float(np.ptp(periodic)),
        "cos": float(solution[order + 1]),
        "sin": float(solution[order + 2]),
        "drift": float(drift),
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def pushing(edges, reference, frequency, amplitude):
    """Frequency modulation of an oscillator per volt of a supply ripple amplitude * cos(2 pi f t), from its edge times
    against those of a twin on a clean supply, so that the start-up drift they share cancels. Returns the carrier in Hz
    and the complex sensitivity in Hz/V relative to the ripple's cosine."""
    edges = np.asarray(edges, dtype=float)
    reference = np.asarray(reference, dtype=float)
    edges = edges[(edges > reference[0]) & (edges < reference[-1])]
    if len(edges) < 10:
        raise SupplyError(f"{len(edges)} edges of the rippled oscillator lie within its twin's record")
    count = np.arange(len(edges), dtype=float)
    period = np.polyfit(count, edges, 1)[0]
    lag = np.interp(edges, reference, np.arange(len(reference), dtype=float)) - count
    fit = modulation(edges, (lag - np.mean(lag)) * period, frequency)
    carrier = 1 / period
    omega = 2 * np.pi * frequency
    # Edges arrive early while the frequency is high: df = -f0 d(dt)/dt.
    sensitivity = -carrier * omega * complex(fit["sin"], fit["cos"]) / amplitude
    return carrier, sensitivity


# BENCH

def deck_text(header, cells, vdd, band, stop, table, vctrl=VCTRL):
    vectors = "v(vco_p_a) v(vco_n_a) v(vddc_a) " + " ".join(f"v({name}_a)" for name in waveform.PHASES)
    lines = [
        "Supply ripple on the ILFD, taps and output buffers behind a VCO on a clean supply",
        header.rstrip(),
        *includes(cells),
        "",
        "* SUPPLIES",
        "* The ripple starts at its peak so that the rail filters begin near their periodic state.",
        f"Vclean vdd_clean 0 {vdd}",
        f"Vripple vdd_ripple 0 SIN({vdd} {RIPPLE_PP / 2} {RIPPLE_HZ} 0 0 90)",
        "",
        *oscillator("a", "vdd_clean", band, vctrl),
        *divider("a", "vdd_ripple", "vco_p_a", "vco_n_a"),
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {STEP:.4e} {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def vco_deck_text(header, cells, vdd, band, stop, table, vctrl=VCTRL):
    """The ILFD load is left out here to keep the run short, because pushing comes through the tail and the bias."""
    vectors = "v(vco_p_b) v(vco_n_b) v(vco_p_c) v(vco_n_c)"
    lines = [
        "Supply ripple on the VCO and its bias, beside a twin on a clean supply",
        header.rstrip(),
        *includes(cells),
        "",
        f"Vclean vdd_clean 0 {vdd}",
        f"Vripple vdd_ripple 0 SIN({vdd} {RIPPLE_PP / 2} {RIPPLE_HZ} 0 0 90)",
        "",
        *oscillator("b", "vdd_ripple", band, vctrl),
        *oscillator("c", "vdd_clean", band, vctrl),
        ".options klu",
        "",
        ".control",
        "set num_threads=1",
        f"save {vectors}",
        f"tran {FREQUENCY_STEP:.4e} {stop:.6e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {vectors}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def judged(table, names, start):
    times, columns = waveform.read_table(table, names)
    keep = times >= start
    if np.count_nonzero(keep) < 100:
        raise SupplyError(f"{table}: the run ends at {times[-1]:.3g} s, before the judged window starts at {start:.3g} s")
    return times[keep], {name: values[keep] for name, values in columns.items()}


def analyse(edge_table, vco_table, vdd, start=SETTLE, twin_start=TWIN_SETTLE):
    figures = {"ripple_hz": RIPPLE_HZ, "ripple_pp_v": RIPPLE_PP}

    # VCO pushing at the ripple frequency
    times, columns = judged(vco_table, ["v(vco_p_b)", "v(vco_n_b)", "v(vco_p_c)", "v(vco_n_c)"], twin_start)
    rippled = oscillator_edges(times, columns["v(vco_p_b)"], columns["v(vco_n_b)"])
    clean = oscillator_edges(times, columns["v(vco_p_c)"], columns["v(vco_n_c)"])
    carrier, sensitivity = pushing(rippled, clean, RIPPLE_HZ, RIPPLE_PP / 2)
    figures["vco_hz"] = carrier
    figures["vco_pushing_mhz_per_v"] = abs(sensitivity) / 1e6
    figures["vco_pushing_phase_deg"] = float(np.degrees(np.angle(sensitivity)))

    # quiet rail
    names = ["v(vco_p_a)", "v(vco_n_a)", "v(vddc_a)"] + [f"v({name}_a)" for name in waveform.PHASES]
    times, columns = judged(edge_table, names, start)
    rail = modulation(times[::20], columns["v(vddc_a)"][::20], RIPPLE_HZ)
    figures["vddc_ripple_pp_mv"] = rail["pp"] * 1e3

    # output edges against the clean VCO
    reference = oscillator_edges(times, columns["v(vco_p_a)"], columns["v(vco_n_a)"])
    edges = {}
    drift_rate = 0.0
    for name in waveform.PHASES:
        for edge in ("rise", "fall"):
            crossing = waveform.crossings(times, columns[f"v({name}_a)"], vdd / 2, edge)
            at, delay = edge_delays(reference, crossing)
            fit = modulation(at, delay, RIPPLE_HZ)
            edges[f"{name}_{edge}"] = fit["pp"] * 1e12
            drift_rate = max(drift_rate, abs(fit["drift"]) / ((at[-1] - at[0]) * RIPPLE_HZ))
    figures["edge_pp_ps"] = edges
    figures["edge_worst_pp_ps"] = max(edges.values())
    figures["edge_drift_ps_per_period"] = drift_rate * 1e12

    # A slow tail is fitted out, but only while it moves less than the limit in one ripple period.
    if drift_rate > DRIFT_LIMIT:
        raise SupplyError(f"an output delay still drifts {drift_rate * 1e12:.2f} ps a ripple period, "
                          f"over {DRIFT_LIMIT * 1e12:.0f} ps: the circuit has not settled")
    return figures


def sensitivities(header, cells, folder, band=None, vctrl=VCTRL):
    """band and vctrl default to the corner's preset band and the pump's preset; the model can pass its lock point."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner, vdd, _ = settings(header)
    band = bench.PRESETS[corner]["band"] if band is None else band
    seconds = 0.0
    runs = (("supply_edges", deck_text, SETTLE + PERIODS / RIPPLE_HZ),
            ("supply_vco", vco_deck_text, TWIN_SETTLE + TWIN_PERIODS / RIPPLE_HZ))
    for name, text, stop in runs:
        deck = folder / f"{name}.sp"
        deck.write_text(text(header, cells, vdd, band, stop, f"{name}.txt", vctrl))
        seconds += ngspice.run(deck, folder).cpu_seconds
    try:
        figures = analyse(folder / "supply_edges.txt", folder / "supply_vco.txt", vdd)
    except waveform.MeasurementError as error:
        raise SupplyError(str(error)) from None
    figures["band"] = band
    figures["vctrl_v"] = vctrl
    figures["cpu_minutes"] = seconds / 60
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Edge modulation and VCO pushing for 18 mV pp at 10 MHz on VDD")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default="build/supply")
    parser.add_argument("--band", type=int, default=None, help="VCO band, the corner's preset by default")
    parser.add_argument("--vctrl", type=float, default=VCTRL, help="held control voltage")
    arguments = parser.parse_args(argv)

    header, cells, folder = bench.setting(arguments.corner, arguments.out)

    try:
        figures = sensitivities(header, cells, folder, arguments.band, arguments.vctrl)
    except (SupplyError, NgspiceError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, dict):
            for edge, pp in value.items():
                print(f"{edge}_pp_ps = {pp:.4g}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
