import re
import sys
from pathlib import Path

import numpy

from sampling_clock import bench, ngspice, spur, waveform
from sampling_clock.model import BANDS, Params, lock_range_v

ROOT = bench.ROOT
STEP = bench.STEP
GRAY = (0, 1, 3, 2, 6, 7, 5, 4)
SWEEP_LEVELS = (0.9, 1.4, 0.4)
FIRST_SLOT = 60e-9
SLOT = 30e-9
READ = 10e-9                         # frequency window at the end of a slot
SETTLED_FRACTION = 1e-3              # largest frequency move from one window to the next
START_WINDOW = 10e-9
START_TOLERANCE = 2e-3               # vco_start: within 0.2 % of the settled frequency
PRESET_RUN = 180e-9
PRESET_SETTLED = 5e-5                # vco_preset: largest move over the last window, about 0.07 MHz
LOCK_SETTLE = 250e-9                 # vco_lock: bias and tank common mode settle before the step
LOCK_STEP = 20e-3
LOCK_STEP_RUN = 100e-9
LOCK_SLOT = 30e-9                    # vco_lock: one tuning point, its lag left over taken out
LOCK_FIRST_SLOT = 60e-9              # vco_lock: the lowest point, reached by the run's largest step
CHARGE_SETTLED = 0.02                # vco_lock: largest move of a slot's corrected charge step between its last windows
LAG_FROM = 2e-9                      # the lag fit skips the tank's own response to the step
LAG_TIMES = numpy.geomspace(2e-9, 200e-9, 400)
RANGE_POINTS = 5                     # tuning points across the lock range
RANGE_MARGIN = 0.05
PUMP_LEVELS = (0.2, 0.4, 0.8, 1.2, 1.4, 1.6)
STEP_PUMP_LEVELS = (0.4, 0.8, 1.2)   # the phase step keeps vctrl inside 0.5 to 1.1 V
RING_SETTLE = 8e-9
RING_RUN = 24e-9
LOCK_STEPS = 2
LOCK_SEARCH_STEPS = 25               # time steps an input cycle in the lock range search, 50 a cycle of q0
DIVIDER_NODES = ("v(tap0)", "v(xdiv.div2)", "v(xdiv.div4)", "v(xdiv.div8)", "v(fb)")
INJECTION_V = 0.3                    # VCO-like swing on each side, through half the coil's parallel resistance


class BlockError(Exception):
    pass


# NETLIST PORTS
def subckt_ports(cells, name):
    """Port names of a subcircuit, read from the .include files of the cell text."""
    texts = []
    for line in cells.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            path = Path(match.group(1).strip("'\""))
            if not path.exists():
                raise BlockError(f"{path} is missing")
            texts.append(path.read_text(errors="replace"))
        else:
            texts.append(line)
    text = re.sub(r"\n\+", " ", "\n".join(texts))
    match = re.search(rf"^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise BlockError(f"no subcircuit {name} in the netlist")
    return [port for port in match.group(1).split() if "=" not in port]


def instance(cells, name, cell, nets):
    """An instance line that connects each port by name, so that a reordered or added port is caught."""
    ports = subckt_ports(cells, cell)
    if missing := [port for port in ports if port not in nets]:
        raise BlockError(f"{cell} has ports {missing} that this bench does not know")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def bits(name, value, width, level):
    lines = []
    for bit in range(width):
        lines.append(f"V{name}{bit} {name}{bit}_src 0 {level if value >> bit & 1 else 0}")
        lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return lines


# RUNS
class Runs:
    def __init__(self, header, cells, vdd, folder):
        self.header, self.cells, self.vdd = header, cells, float(vdd)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu = {}

    def deck(self, title, body, control):
        lines = [title, self.header.rstrip(), self.cells.rstrip(), *body, "", ".control", "set num_threads=1",
                 "set wr_singlescale", "set wr_vecnames", *control, ".endc", ".end"]
        return "\n".join(lines) + "\n"

    def simulate(self, name, text):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        done = ngspice.run(path, self.folder)
        self.cpu[name] = done.cpu_seconds
        print(f"blocks: {name} took {done.cpu_seconds:.1f} CPU seconds", file=sys.stderr, flush=True)
        return done.log


# FILTER, PUMP AND PFD
def read_sweep(path, names):
    """An ac table from wrdata: frequency, then the named columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{path}: cannot be read ({error})") from None
    if not lines or lines[0].split()[:1] != ["frequency"]:
        raise BlockError(f"{path}: no frequency column")
    header = lines[0].split()
    if missing := [name for name in names if name not in header]:
        raise BlockError(f"{path}: no column {missing}")
    try:
        data = numpy.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise BlockError(f"{path}: a row holds something other than numbers") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(header):
        raise BlockError(f"{path}: too few rows or ragged columns")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def filter_fit(frequency, admittance):
    """R, C1 and C2 of a series RC with a shunt C, from the admittance seen at vctrl."""
    omega = 2 * numpy.pi * numpy.asarray(frequency)
    admittance = numpy.asarray(admittance)
    total = admittance.imag[0] / omega[0]
    if omega[0] * 1e4 * total > 1e-2:
        raise BlockError("the lowest frequency of the filter sweep is too high to read C1 + C2")

    # Bisect C2 so that the series branch left over at 10 MHz is a pure R and C1 = total - C2
    index = int(numpy.argmin(abs(omega - 2 * numpy.pi * 10e6)))
    w, y = omega[index], admittance[index]

    def residual(c2):
        branch = 1 / (y - 1j * w * c2)
        return -1 / (w * branch.imag) - (total - c2)

    # The residual rises without bound as C2 takes up the whole susceptance, so that bounds the search
    low, high = 0.0, min(y.imag / w * (1 - 1e-9), total)
    if residual(low) * residual(high) > 0:
        raise BlockError("the filter admittance does not fit a series RC with a shunt C")
    for _ in range(80):
        middle = (low + high) / 2
        if residual(low) * residual(middle) <= 0:
            high = middle
        else:
            low = middle
    c2 = (low + high) / 2
    r = (1 / (y - 1j * w * c2)).real
    c1 = total - c2

    fitted = 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)
    error = numpy.max(abs(fitted - admittance) / abs(admittance))
    if error > 0.05:
        raise BlockError(f"the filter fit misses the simulated admittance by {error:.1%}")
    return r, c1, c2


def pump_runs(runs, levels=PUMP_LEVELS):
    """Pump currents, preset, PFD reset overlap and the filter, with the PFD driving the pump."""
    vdd = runs.vdd
    cells = runs.cells
    fb_high = vdd - 0.3
    period = 1 / 45e6
    lead = 6e-9
    first = 5e-9

    # ref leads by 6 ns, then both edges meet, then fb leads by 6 ns
    ref_edges = [first, first + period + 0.0, first + 2 * period + lead]
    fb_edges = [first + lead, first + period, first + 2 * period]
    stop = first + 2 * period + lead + 4e-9

    def clock(edges, high):
        points = [(0.0, 0.0)]
        for edge in edges:
            points += [(edge, 0.0), (edge + 100e-12, high), (edge + 8e-9, high), (edge + 8.1e-9, 0.0)]
        return "PWL(" + " ".join(f"{time:.5e} {level:.4g}" for time, level in points) + ")"

    body = [
        "* SUPPLY AND BIAS",
        f"Vsupply VDD 0 {vdd}",
        f"Ven vco_en_src 0 {vdd}",
        "Ren vco_en_src vco_en 1k",
        f"Vloop loop_src 0 dc {vdd} PWL(0 0 2n 0 2.1n {vdd})",
        "Rloop loop_src loop_en 1k",
        instance(cells, "Xbias", "bias", {"VDD": "VDD", "VSS": "0", "vco_en": "vco_en", "icp": "icp",
                                          "vtail": "vtail", "vvar1": "vvar1", "vvar2": "vvar2", "vvar3": "vvar3",
                                          "vpreset": "vpreset"}),
        "",
        "* PFD, PUMP AND FILTER, VCTRL HELD",
        "* loop_en rises after the transient starts, so the PFD leaves reset idle as in the part",
        f"Vref ref_src 0 {clock(ref_edges, vdd)}",
        f"Vfb fb_src 0 {clock(fb_edges, fb_high)}",
        "Rref ref_src ref 200",
        "Rfb fb_src fb 200",
        instance(cells, "Xpfd", "pfd", {"VDD": "VDD", "VSS": "0", "ref": "ref", "fb": "fb", "loop_en": "loop_en",
                                        "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb"}),
        instance(cells, "Xcp", "cp", {"VDD": "VDD", "VSS": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                      "loop_en": "loop_en", "icp": "icp", "vpreset": "vpreset", "vctrl": "vctrl"}),
        instance(cells, "Xlpf", "lpf", {"vctrl": "vctrl", "VSS": "0"}),
        "Vhold hold 0 dc 0.9 ac 1",
        "Rhold hold vctrl 1e9",
        "",
        "* FILTER ALONE",
        "Vac filter 0 dc 0.9 ac 1",
        instance(cells, "Xfilter", "lpf", {"vctrl": "filter", "VSS": "0"}),
        ".options klu",
    ]

    # The preset is read with the pump off and vctrl free, then vctrl is held for the currents
    control = [
        "save v(vctrl) v(up) v(dn) i(Vhold) i(Vac)",
        "alter Vloop dc=0",
        "op",
        "let preset_v = v(vctrl)",
        "echo preset_v = $&preset_v",
        f"alter Vloop dc={vdd}",
        "alter Rhold resistance=1e-3",
        "ac dec 20 100 1g",
        "let filter_re = real(i(Vac))",
        "let filter_im = imag(i(Vac))",
        "let held_re = real(i(Vhold))",
        "let held_im = imag(i(Vhold))",
        "wrdata filter_ac.txt filter_re filter_im held_re held_im",
    ]
    middle = first + period
    for index, level in enumerate(levels):
        control += [
            f"alter Vhold dc={level}",
            f"tran 20p {stop:.5e} 0 100p",
            "let up_a = -1", "let dn_a = 1",
            f"meas tran up_a avg i(Vhold) from={first + 2.5e-9:.5e} to={first + lead - 0.3e-9:.5e}",
            f"meas tran dn_a avg i(Vhold) from={fb_edges[2] + 2.5e-9:.5e} to={ref_edges[2] - 0.3e-9:.5e}",
            f"echo up_a_{index} = $&up_a",
            f"echo dn_a_{index} = $&dn_a",
            "let up_on = -1", "let up_off = -1", "let dn_on = -1", "let dn_off = -1",
            f"meas tran up_on when v(up)={vdd / 2} rise=1 from={middle - 1e-9:.5e}",
            f"meas tran up_off when v(up)={vdd / 2} fall=1 from={middle - 1e-9:.5e}",
            f"meas tran dn_on when v(dn)={vdd / 2} rise=1 from={middle - 1e-9:.5e}",
            f"meas tran dn_off when v(dn)={vdd / 2} fall=1 from={middle - 1e-9:.5e}",
            f"let overlap_{index} = (up_off - up_on + dn_off - dn_on) / 2",
            f"echo overlap_{index} = $&overlap_{index}",
            f"if up_on < 0 or up_off < up_on or dn_on < 0 or dn_off < dn_on or up_off > {middle + 3e-9:.5e}",
            f"  echo overlap_{index} = failed",
            "end",
        ]
    log = runs.simulate("pump", runs.deck("model pump, PFD and filter runs", body, control))

    names = ["preset_v"] + [f"{kind}_{index}" for index in range(len(levels)) for kind in ("up_a", "dn_a", "overlap")]
    found = ngspice.values(log, names)
    up = [found[f"up_a_{index}"] for index in range(len(levels))]
    down = [-found[f"dn_a_{index}"] for index in range(len(levels))]
    if min(up + down) <= 0:
        raise BlockError(f"a pump current has the wrong sign: UP {up}, DN {down}")

    # A source's current is counted into its positive node, so the admittance is its negative
    frequency, columns = read_sweep(runs.folder / "filter_ac.txt", ["filter_re", "filter_im", "held_re", "held_im"])
    filter_y = -(columns["filter_re"] + 1j * columns["filter_im"])
    held_y = -(columns["held_re"] + 1j * columns["held_im"])
    r, c1, c2_filter = filter_fit(frequency, filter_y)

    # The pump's own capacitance on vctrl, from the difference at 10 MHz
    index = int(numpy.argmin(abs(frequency - 10e6)))
    pump_c = (held_y[index] - filter_y[index]).imag / (2 * numpy.pi * frequency[index])
    return {
        "vctrl_preset_v": found["preset_v"],
        "overlap_s": [found[f"overlap_{index}"] for index in range(len(levels))],
        "pump_vctrl_v": list(levels), "pump_up_a": up, "pump_dn_a": down,
        "r_ohm": float(r), "c1_f": float(c1), "c2_filter_f": float(c2_filter), "c2_pump_f": float(max(pump_c, 0.0)),
    }


# RING, LOCK RANGE AND DIVIDER
def ring_body(runs, injection):
    cells = runs.cells
    vdd = runs.vdd
    body = [
        "* SUPPLIES",
        f"Vsupply VDD 0 {vdd}",
        instance(cells, "Xrail", "vddc", {"VDD": "VDD", "VSS": "0", "vddc": "vddc"}),
        "",
        "* TRIM",
        *bits("t", 0, 4, vdd),
        instance(cells, "Xdac", "ilfd_dac", {"vddc": "vddc", "VSS": "0", "t0": "t0", "t1": "t1", "t2": "t2",
                                             "t3": "t3", "vbn": "vbn", "vbp": "vbp"}),
        "",
    ]
    if injection:
        body += [
            "* INJECTION",
            "Vinjp injp 0 SIN(0.8 0 1.44g 0 0 0)",
            "Vinjn injn 0 SIN(0.8 0 1.44g 0 0 180)",
            "Rinjp injp vco_p 180",
            "Rinjn injn vco_n 180",
        ]
    else:
        body += [
            "* VCO AND BIAS, VCO OFF",
            "Ven vco_en 0 0",
            instance(cells, "Xbias", "bias", {"VDD": "VDD", "VSS": "0", "vco_en": "vco_en", "icp": "icp",
                                              "vtail": "vtail", "vvar1": "vvar1", "vvar2": "vvar2", "vvar3": "vvar3",
                                              "vpreset": "vpreset"}),
            "Xpump icp icp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10",
            "Vctrl vctrl 0 0.9",
            *bits("b", 3, 3, vdd),
            instance(cells, "Xvco", "vco", {"VDD": "VDD", "VSS": "0", "vctrl": "vctrl", "b0": "b0", "b1": "b1",
                                            "b2": "b2", "vtail": "vtail", "vvar1": "vvar1", "vvar2": "vvar2",
                                            "vvar3": "vvar3", "vco_p": "vco_p", "vco_n": "vco_n"}),
            f".include {ROOT}/spice/coil.spice",
            "Xcoil vco_p vco_n 0 coil",
        ]
    body += [
        "",
        "* RING, TAPS, DIVIDER AND OUTPUTS",
        instance(cells, "Xilfd", "ilfd", {"vddc": "vddc", "VSS": "0", "vco_p": "vco_p", "vco_n": "vco_n",
                                          "vbp": "vbp", "vbn": "vbn", "q0": "q0", "q90": "q90", "q180": "q180",
                                          "q270": "q270"}),
        *[instance(cells, f"Xtap{phase}", "tapbuf", {"vddc": "vddc", "VSS": "0", "in": f"q{phase}", "out": f"tap{phase}"})
          for phase in (0, 90, 180, 270)],
        f".include {ROOT}/spice/tspc_div16.spice",
        "Xdiv vddc 0 tap0 fb tspc_div16",
        "Cfb fb 0 15f",
        instance(cells, "Xout0", "outbuf", {"VDD": "VDD", "vddc": "vddc", "VSS": "0", "inp": "q0", "inn": "q180",
                                            "outp": "clk0", "outn": "clk180"}),
        instance(cells, "Xout90", "outbuf", {"VDD": "VDD", "vddc": "vddc", "VSS": "0", "inp": "q90", "inn": "q270",
                                             "outp": "clk90", "outn": "clk270"}),
        *[f"Cclk{phase} clk{phase} 0 200f" for phase in (0, 90, 180, 270)],
        "",
        "* Release the ring from a skewed state, so it never waits at its balanced point.",
        ".ic v(q0)=0 v(q90)=0 v(q180)=1.2 v(q270)=1.2",
        ".option noinit",
        ".options klu",
    ]
    return body


def trim_lines(code, vdd):
    return [f"alter Vt{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]


def ring_runs(runs, codes=range(16), vco=True, run=RING_RUN, settle=RING_SETTLE, largest=15e-12, rising=False):
    """Free-running ring at every trim code, with the VCO present and off as in the trim search.

    With rising, codes are given in rising order and each run after the first lasts 7 periods of the code before
    it, where that is shorter than run gives, because a higher code is faster."""
    control = ["save v(q0) v(q180)"]
    for index, code in enumerate(codes):
        length = run(code) if callable(run) else run
        if rising and index:
            control += [f"let length = {length:.4e}", f"if ring_{codes[index - 1]} > {7 / (length - settle):.6e}",
                        f"  let length = {settle:.4e} + 7 / ring_{codes[index - 1]}", "end"]
        else:
            control.append(f"let length = {length:.4e}")
        control += [*trim_lines(code, runs.vdd), f"tran 1p $&length {settle:.4e} {largest:.4e}",
                    "let diff = v(q0) - v(q180)", "let ta = -1", "let tb = -1",
                    "meas tran ta when diff=0 rise=1", "meas tran tb when diff=0 rise=6",
                    f"let ring_{code} = 5 / (tb - ta)", f"echo ring_{code} = $&ring_{code}",
                    "if ta < 0 or tb < 0", f"  echo ring_{code} = failed", "end"]
    log = runs.simulate("ring", runs.deck("model free-running ring", ring_body(runs, not vco), control))
    found = ngspice.values(log, [f"ring_{code}" for code in codes])
    return [found[f"ring_{code}"] for code in codes]


def locked_run(runs, frequency, trim, name, cycles=36, divider=True, steps=50):
    """One injected run; True when q0 holds one phase to the input over two windows. Without divider, only the
    ring's outputs are kept. steps is the number of time steps in a cycle of the input."""
    settle = 20
    vectors = ["v(q0)", "v(q180)"]
    if divider:
        vectors = ["v(vco_p)", "v(vco_n)", *vectors, *DIVIDER_NODES]
    control = [*trim_lines(trim, runs.vdd),
               f"alter @Vinjp[sin] = [ 0.8 {INJECTION_V} {frequency:.6e} 0 0 0 ]",
               f"alter @Vinjn[sin] = [ 0.8 {INJECTION_V} {frequency:.6e} 0 0 180 ]",
               "save " + " ".join(vectors),
               f"tran 1p {cycles * 2 / frequency:.6e} 0 {1 / (steps * frequency):.4e}",
               "wrdata ring_lock.txt " + " ".join(vectors)]
    runs.simulate(name, runs.deck("model ILFD lock", ring_body(runs, True), control))
    times, columns = waveform.read_table(runs.folder / "ring_lock.txt", vectors)
    edges = waveform.crossings(times, columns["v(q0)"] - columns["v(q180)"], 0.0, "rise")
    edges = edges[edges > settle * 2 / frequency]
    half = (cycles - settle) // 2
    if len(edges) < 2 * half - 2:
        return False, times, columns
    phase = numpy.exp(1j * numpy.pi * frequency * edges)
    first, second = phase[:half], phase[half:2 * half]
    steady = abs(first.mean()) > 0.9995 and abs(second.mean()) > 0.9995
    same = numpy.real(first.mean() * numpy.conj(second.mean())) > 0.9994 * abs(first.mean()) * abs(second.mean())
    return bool(steady and same), times, columns


def lock_runs(runs, trim):
    """Lock range at the ILFD input on the points of a bisection, and the delay from a VCO edge to fb at 1.44 GHz."""
    locked, times, columns = locked_run(runs, 1.44e9, trim, "lock_1440", cycles=36)
    if not locked:
        raise BlockError(f"the ring does not lock to 1.44 GHz at trim {trim}")
    delay = divider_delay(times, columns)

    # Low side: the points that the bisection can reach, lowest first. The first one that locks is the bisection's
    # answer, since both take the range as one interval, and at most corners the lowest point locks.
    grid = [0.4e9 + (1.44e9 - 0.4e9) * index / 2 ** LOCK_STEPS for index in range(2 ** LOCK_STEPS + 1)]
    low_locked, low_free = 1.44e9, grid[-2]
    for step, index in enumerate(range(1, 2 ** LOCK_STEPS)):
        if locked_run(runs, grid[index], trim, f"lock_low_{step}", divider=False, steps=LOCK_SEARCH_STEPS)[0]:
            low_locked, low_free = grid[index], grid[index - 1]
            break

    high_locked, high_free = 1.44e9, 3.2e9
    for step in range(LOCK_STEPS):
        frequency = (high_locked + high_free) / 2
        if locked_run(runs, frequency, trim, f"lock_high_{step}", divider=False, steps=LOCK_SEARCH_STEPS)[0]:
            high_locked = frequency
        else:
            high_free = frequency
    return {"lock_low_hz": low_locked, "lock_high_hz": high_locked, "divider_delay_s": delay,
            "lock_resolution_hz": max(low_locked - low_free, high_free - high_locked)}


def divider_delay(times, columns):
    """VCO edge to fb edge, summed stage by stage so that no stage is taken a period off.

    Each stage is stepped back to the latest transition of the stage before it, rising or falling."""
    def transitions(values, level):
        return numpy.sort(numpy.concatenate([waveform.crossings(times, values, level, edge) for edge in ("rise", "fall")]))

    stages = [transitions(columns["v(vco_p)"] - columns["v(vco_n)"], 0.0),
              transitions(columns["v(q0)"] - columns["v(q180)"], 0.0)]
    for node in DIVIDER_NODES:
        values = columns[node]
        stages.append(transitions(values, (values.max() + values.min()) / 2))
    fb = waveform.crossings(times, columns["v(fb)"], (columns["v(fb)"].max() + columns["v(fb)"].min()) / 2, "rise")
    if len(fb) == 0:
        raise BlockError("no fb edge in the 1.44 GHz run to read the divider delay from")

    edge = fb[-1]
    total = 0.0
    for stage in reversed(stages[:-1]):
        earlier = stage[stage < edge]
        if len(earlier) == 0:
            raise BlockError("a divider stage has no transition before the fb edge in the 1.44 GHz run")
        total += edge - earlier[-1]
        edge = earlier[-1]
    return total


# VCO
def loaded_vctrl(runs):
    """vctrl on the pump, held at its preset, and the filter, as in the loop before loop_en.

    The PFD is held in reset there, so its outputs are static levels."""
    cells = runs.cells
    vdd = runs.vdd
    return [
        "* PUMP AT ITS PRESET AND FILTER ON VCTRL",
        "Vloop loop_src 0 0",
        "Rloop loop_src loop_en 1k",
        *[line for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd))
          for line in (f"V{name} {name}_src 0 {level}", f"R{name} {name}_src {name} 1k")],
        instance(cells, "Xcp", "cp", {"VDD": "VDD", "VSS": "0", "up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb",
                                      "loop_en": "loop_en", "icp": "icp", "vpreset": "vpreset", "vctrl": "vctrl"}),
        instance(cells, "Xlpf", "lpf", {"vctrl": "vctrl", "VSS": "0"}),
    ]


def vco_body(runs, trim, vctrl_wave, enable_wave, band_waves):
    """The VCO with its bias, coil and ring load; with no vctrl_wave, vctrl is loaded as in the loop."""
    cells = runs.cells
    vdd = runs.vdd
    if vctrl_wave is None:
        pump, source = loaded_vctrl(runs), []
    else:
        pump = ["* pump reference diode, the load on icp in the loop",
                "Xpump icp icp VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=200 nf=10"]
        source = [f"Vctl vctrl 0 {vctrl_wave}"]
    return [
        "* SUPPLY, RAIL AND BIAS",
        f"Vsupply VDD 0 {vdd}",
        instance(cells, "Xrail", "vddc", {"VDD": "VDD", "VSS": "0", "vddc": "vddc"}),
        f"Ven vco_en_src 0 {enable_wave}",
        "Ren vco_en_src vco_en 1k",
        instance(cells, "Xbias", "bias", {"VDD": "VDD", "VSS": "0", "vco_en": "vco_en", "icp": "icp",
                                          "vtail": "vtail", "vvar1": "vvar1", "vvar2": "vvar2", "vvar3": "vvar3",
                                          "vpreset": "vpreset"}),
        *pump,
        "",
        "* OSCILLATOR AND COIL",
        *source,
        *[line for bit in range(3) for line in (f"Vb{bit} b{bit}_src 0 {band_waves[bit]}", f"Rb{bit} b{bit}_src b{bit} 1k")],
        instance(cells, "Xvco", "vco", {"VDD": "VDD", "VSS": "0", "vctrl": "vctrl", "b0": "b0", "b1": "b1",
                                        "b2": "b2", "vtail": "vtail", "vvar1": "vvar1", "vvar2": "vvar2",
                                        "vvar3": "vvar3", "vco_p": "vco_p", "vco_n": "vco_n"}),
        f".include {ROOT}/spice/coil.spice",
        "Xcoil vco_p vco_n 0 coil",
        "* ngspice has no device noise, so a 0.1 pC kick into one side starts the tank.",
        "Ikick 0 vco_p PWL(0 0 2n 0 2.2n 100u 3.2n 100u 3.4n 0)",
        "",
        "* RING LOAD AT THE TRIM OF THE LOCK SEARCH",
        *bits("t", trim, 4, vdd),
        instance(cells, "Xdac", "ilfd_dac", {"vddc": "vddc", "VSS": "0", "t0": "t0", "t1": "t1", "t2": "t2",
                                             "t3": "t3", "vbn": "vbn", "vbp": "vbp"}),
        instance(cells, "Xilfd", "ilfd", {"vddc": "vddc", "VSS": "0", "vco_p": "vco_p", "vco_n": "vco_n",
                                          "vbp": "vbp", "vbn": "vbn", "q0": "q0", "q90": "q90", "q180": "q180",
                                          "q270": "q270"}),
        ".options klu",
    ]


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def window_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 4:
        raise BlockError(f"the VCO gave {len(inside)} edges between {start:.3e} and {stop:.3e} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def vco_sweep(runs, trim):
    """Frequency of every band at three control levels, in one run with the VCO on throughout."""
    vdd = runs.vdd
    slots = [(band, level) for round_, level in enumerate(SWEEP_LEVELS)
             for band in (GRAY if round_ % 2 == 0 else GRAY[::-1])]

    # A band step settles faster than a level step, so its slot is 6 ns shorter
    lengths = [FIRST_SLOT] + [SLOT if level != slots[index - 1][1] else SLOT - 6e-9
                              for index, (_, level) in enumerate(slots) if index]
    ends = numpy.cumsum(lengths)
    edge = 0.1e-9

    def steps(values):
        points = [(0.0, values[0])]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                points += [(ends[index - 1], values[index - 1]), (ends[index - 1] + edge, values[index])]
        return pwl(points)

    band_waves = [steps([vdd * (band >> bit & 1) for band, _ in slots]) for bit in range(3)]
    vctrl_wave = steps([level for _, level in slots])
    body = vco_body(runs, trim, vctrl_wave, f"{vdd}", band_waves)
    control = ["save v(vco_p) v(vco_n)", f"tran {STEP:.4e} {ends[-1]:.6e} 0 {STEP:.4e}",
               "wrdata vco_sweep.txt v(vco_p) v(vco_n)"]
    runs.simulate("vco_sweep", runs.deck("model VCO band sweep", body, control))
    times, columns = waveform.read_table(runs.folder / "vco_sweep.txt", ["v(vco_p)", "v(vco_n)"])
    edges = waveform.crossings(times, columns["v(vco_p)"] - columns["v(vco_n)"], 0.0, "rise")

    table = {}
    for (band, level), end in zip(slots, ends):
        late = window_frequency(edges, end - READ, end)
        early = window_frequency(edges, end - 2 * READ, end - READ)
        if abs(late / early - 1) > SETTLED_FRACTION:
            raise BlockError(f"band {band} at {level} V still moves {abs(late / early - 1):.2%} at the end of its slot")
        table[band, level] = late
    return table


def lag_fit(edges, step_time, stop, before_hz):
    """Share of a vctrl step that the VCO follows at once, the time constant of the rest, and the settled frequency.

    The tank's cycles after the step are fitted as f1 t - A tau (1 - exp(-t / tau)) from the step's midpoint, with
    a linear fit for each tau on a grid; the fast share is 1 - A / (f1 - before_hz)."""
    inside = edges[(edges > step_time + LAG_FROM) & (edges < stop)]
    if len(inside) < 40:
        raise BlockError(f"{len(inside)} VCO edges after the vctrl step are too few for the lag fit")
    elapsed = inside - step_time
    count = numpy.arange(len(inside), dtype=float)
    best = None
    for lag in LAG_TIMES:
        design = numpy.column_stack([numpy.ones_like(elapsed), elapsed, -lag * (1 - numpy.exp(-elapsed / lag))])
        solution = numpy.linalg.lstsq(design, count, rcond=None)[0]
        residual = float(numpy.sum((design @ solution - count) ** 2))
        if best is None or residual < best[0]:
            best = (residual, lag, solution)
    _, lag, (_, settled, slow) = best
    if lag in (LAG_TIMES[0], LAG_TIMES[-1]):
        raise BlockError(f"the VCO's lag after the vctrl step fits at the end of the searched range ({lag:.3g} s)")
    moved = settled - before_hz
    if abs(moved) < 1e3:
        raise BlockError("the VCO did not move with the vctrl step")
    return float(1 - slow / moved), float(lag), float(settled)


def cycle_means(times, values, edges):
    """Mean of a waveform over each VCO cycle, at the cycle's midpoint, to take out the tank's ripple."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    cumulative = numpy.concatenate(([0.0], numpy.cumsum((values[1:] + values[:-1]) / 2 * numpy.diff(times))))
    area = numpy.interp(edges, times, cumulative)
    return (edges[1:] + edges[:-1]) / 2, numpy.diff(area) / numpy.diff(edges)


def charge_lag(times, charge, edges, step_time, stop, lag, before):
    """Share of the settled charge that the varactors take at once after a vctrl step, for a known lag.

    The charge before the step (from before[0] to before[1]) sets a leak line, which is taken out."""
    middle, mean = cycle_means(times, charge, edges[(edges > before[0]) & (edges < stop)])
    earlier = (middle > before[0]) & (middle < before[1])
    if numpy.count_nonzero(earlier) < 10:
        raise BlockError("too few VCO cycles before the vctrl step to read the leak of the charge")
    leak = numpy.polyfit(middle[earlier], mean[earlier], 1)
    later = middle > step_time + LAG_FROM
    if numpy.count_nonzero(later) < 40:
        raise BlockError("too few VCO cycles after the vctrl step to read the charge's lag")
    moved = mean[later] - numpy.polyval(leak, middle[later])
    design = numpy.column_stack([numpy.ones(numpy.count_nonzero(later)), numpy.exp(-(middle[later] - step_time) / lag)])
    settled, slow = numpy.linalg.lstsq(design, moved, rcond=None)[0]
    if settled == 0:
        raise BlockError("the varactors took no charge with the vctrl step")
    return float((settled + slow) / settled)


def settle_points(readings, step_times, read_windows, fast_ratio, lag):
    """Settled frequencies from readings taken before the lag of each step has died out.

    readings[0] is taken as settled. Each later reading still lacks (1 - fast_ratio) times every earlier step,
    weighted by the mean of exp(-t / lag) over its window."""
    settled = [float(readings[0])]
    slow = 1 - fast_ratio
    for index in range(1, len(readings)):
        start, stop = read_windows[index]

        def weight(step):
            since = numpy.array([start, stop]) - step_times[step]
            return lag * (numpy.exp(-since[0] / lag) - numpy.exp(-since[1] / lag)) / (stop - start) if lag > 0 else 0.0

        tail = sum((settled[step] - settled[step - 1]) * weight(step) for step in range(1, index))
        own = weight(index)
        settled.append((readings[index] + slow * (tail - settled[index - 1] * own)) / (1 - slow * own))
    return settled


def varactor_charge(times, charge, leak, leak_at, step_times, ends, cap_fast_ratio, lag):
    """Settled charge that the varactors draw from vctrl by the end of each slot, against the first slot.

    The source's charge is read over the last window of each slot and over the one before it. The leak line is
    taken out of both, and so is the share of each step that the gate networks have not yet let through. The two
    readings of every slot's step must then agree."""
    read = []
    for shift in (0.0, READ):
        windows = [(end - READ - shift, end - shift) for end in ends]
        readings = [-(window_mean(times, charge, start, stop) - leak * ((start + stop) / 2 - leak_at))
                    for start, stop in windows]
        settled = settle_points(readings, step_times, windows, cap_fast_ratio, lag)
        read.append(numpy.array(settled) - settled[0])
    last, earlier = read
    for index in range(1, len(ends)):
        step = last[index] - last[index - 1]
        moved = abs(step - (earlier[index] - earlier[index - 1]))
        if moved > CHARGE_SETTLED * abs(step):
            raise BlockError(f"the varactor charge of a tuning slot still moves {moved / abs(step):.1%} of its step "
                             f"between its last two windows after the lag is taken out")
    return [float(value) for value in last]


def vco_lock_run(runs, trim, band, vctrl, levels, slot=LOCK_SLOT, first_slot=None, read_charge=False):
    """From a settled bias: a 20 mV step at the lock point for capacitance, gain and the varactor lag, then the
    tuning curve at each of levels, one slot each (the first may be longer), in the order given, and with
    read_charge the varactor charge there too."""
    vdd = runs.vdd
    step_at = LOCK_SETTLE
    levels_at = step_at + LOCK_STEP_RUN
    edge = 1e-9
    lengths = [slot if first_slot is None else first_slot] + [slot] * (len(levels) - 1)
    ends = [levels_at + float(value) for value in numpy.cumsum(lengths)]
    points = [(0, vctrl), (step_at, vctrl), (step_at + edge, vctrl + LOCK_STEP), (levels_at, vctrl + LOCK_STEP)]
    for level, length, end in zip(levels, lengths, ends):
        points += [(end - length + edge, level), (end, level)]
    stop = ends[-1]
    band_waves = [f"{vdd * (band >> bit & 1)}" for bit in range(3)]
    body = vco_body(runs, trim, pwl(points), f"{vdd}", band_waves)
    control = ["save v(vco_p) v(vco_n) i(Vctl)", f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}",
               "let charge = integ(i(Vctl))",
               "wrdata vco_lock.txt v(vco_p) v(vco_n) charge"]
    runs.simulate("vco_lock", runs.deck("model VCO capacitance, gain and lag at the lock point", body, control))
    times, columns = waveform.read_table(runs.folder / "vco_lock.txt", ["v(vco_p)", "v(vco_n)", "charge"])
    edges = waveform.crossings(times, columns["v(vco_p)"] - columns["v(vco_n)"], 0.0, "rise")

    settled = window_frequency(edges, step_at - READ, step_at)
    if abs(window_frequency(edges, step_at - 2 * READ, step_at - READ) / settled - 1) > PRESET_SETTLED:
        raise BlockError("the VCO has not settled before the capacitance step")
    stepped = window_frequency(edges, levels_at - READ, levels_at)
    if abs(window_frequency(edges, levels_at - 2 * READ, levels_at - READ) / stepped - 1) > SETTLED_FRACTION:
        raise BlockError("the VCO has not settled after the capacitance step")

    # The charge carries the tank's ripple, so it is averaged over whole windows
    def mean_charge(first, last):
        inside = (times >= first) & (times <= last)
        return float(numpy.mean(columns["charge"][inside]))

    # The charge still leaks slowly before the step, so its rate is taken out
    window = 40e-9
    earlier = mean_charge(step_at - 2 * window - 10e-9, step_at - window - 10e-9)
    before = mean_charge(step_at - window, step_at - 1e-9)
    after = mean_charge(levels_at - window, levels_at - 1e-9)
    leak = (before - earlier) / (window + 10e-9)
    capacitance = -(after - before - leak * (levels_at - step_at)) / LOCK_STEP

    # Lag of the gain and of the capacitance, timed from the middle of the step's edge
    middle = step_at + edge / 2
    fast_ratio, lag, _ = lag_fit(edges, middle, levels_at - 5e-9, settled)
    cap_fast_ratio = charge_lag(times, columns["charge"], edges, middle, levels_at - 5e-9, lag,
                                (step_at - 2 * window - 10e-9, step_at - 1e-9))

    # Each tuning point is read at the end of its slot and freed of the lag that is left
    readings = [stepped] + [window_frequency(edges, end - READ, end) for end in ends]
    for end, length, reading in zip(ends, lengths, readings[1:]):
        if abs(window_frequency(edges, end - 2 * READ, end - READ) / reading - 1) > SETTLED_FRACTION:
            raise BlockError(f"the VCO still moves {abs(window_frequency(edges, end - 2 * READ, end - READ) / reading - 1):.2%} "
                             f"at the end of a {length * 1e9:.0f} ns tuning slot")
    step_times = [middle] + [end - length + edge / 2 for end, length in zip(ends, lengths)]
    windows = [(levels_at - READ, levels_at)] + [(end - READ, end) for end in ends]
    corrected = settle_points(readings, step_times, windows, fast_ratio, lag)
    curve = {vctrl: settled, vctrl + LOCK_STEP: stepped}
    curve.update({float(level): value for level, value in zip(levels, corrected[1:])})
    result = {"settled_hz": settled, "vctrl_cap_f": capacitance, "kvco_hz_per_v": (stepped - settled) / LOCK_STEP,
              "points": curve, "vco_fast_ratio": fast_ratio, "vco_lag_s": lag, "vctrl_cap_fast_ratio": cap_fast_ratio}

    # Varactor charge on the same points, zero at the lock point
    if read_charge:
        drawn = varactor_charge(times, columns["charge"], leak, step_at - window / 2, step_times,
                                [levels_at] + ends, cap_fast_ratio, lag)
        charge = {vctrl: 0.0, vctrl + LOCK_STEP: capacitance * LOCK_STEP}
        charge.update({float(level): capacitance * LOCK_STEP + value for level, value in zip(levels, drawn[1:])})
        result["charge"] = [sorted(charge), [charge[level] for level in sorted(charge)]]
    return result


def window_mean(times, values, start, stop):
    """Time average of a sampled waveform over a window, for samples at uneven steps."""
    try:
        return spur.window_mean(times, values, start, stop)
    except waveform.MeasurementError as error:
        raise BlockError(str(error)) from None


def vco_preset_run(runs, trim, band):
    """Settled frequency and mean vctrl with vctrl on the pump at its preset and on the filter, as in the loop.

    The VCO puts a ripple of about 80 mV at twice its frequency onto vctrl there, which a source holding vctrl
    removes, and the ripple raises the frequency by 2 to 4 MHz over the held tuning curve."""
    vdd = runs.vdd
    band_waves = [f"{vdd * (band >> bit & 1)}" for bit in range(3)]
    body = vco_body(runs, trim, None, f"{vdd}", band_waves)
    control = ["save v(vco_p) v(vco_n) v(vctrl)", f"tran {STEP:.4e} {PRESET_RUN:.6e} 0 {STEP:.4e}",
               "wrdata vco_preset.txt v(vco_p) v(vco_n) v(vctrl)"]
    runs.simulate("vco_preset", runs.deck("model VCO at the preset with vctrl on the pump and filter", body, control))
    times, columns = waveform.read_table(runs.folder / "vco_preset.txt", ["v(vco_p)", "v(vco_n)", "v(vctrl)"])
    return preset_reading(times, columns["v(vco_p)"] - columns["v(vco_n)"], columns["v(vctrl)"], PRESET_RUN)


def preset_reading(times, tank, vctrl, stop):
    """Frequency of the tank and mean vctrl over the last window before stop, which must follow a settled one."""
    edges = waveform.crossings(times, tank, 0.0, "rise")
    frequency = window_frequency(edges, stop - READ, stop)
    earlier = window_frequency(edges, stop - 2 * READ, stop - READ)
    if abs(frequency / earlier - 1) > PRESET_SETTLED:
        raise BlockError(f"the VCO on the loaded vctrl still moves {abs(frequency / earlier - 1):.3%} "
                         f"in the last {READ * 1e9:.0f} ns of its run")
    return frequency, window_mean(times, vctrl, stop - READ, stop)


def loaded_curve(points, loaded_hz, loaded_v):
    """The held tuning points moved by one offset, so that the curve passes through the loaded VCO's frequency."""
    voltage = sorted(points)
    held = [float(points[level]) for level in voltage]
    if not voltage[0] <= loaded_v <= voltage[-1]:
        raise BlockError(f"the loaded vctrl {loaded_v:.3f} V lies outside the held points")
    shift = loaded_hz - float(numpy.interp(loaded_v, voltage, held))
    return voltage, [value + shift for value in held], shift


VCO_START_STOP = 320e-9


def vco_start_run(runs, trim, band, vctrl, settled, stop=VCO_START_STOP):
    """vco_en to within 0.2 % of the settled frequency at the same band and control voltage."""
    vdd = runs.vdd
    enable_at = 5e-9
    enable_wave = pwl([(0, 0), (enable_at, 0), (enable_at + 0.1e-9, vdd)])
    band_waves = [f"{vdd * (band >> bit & 1)}" for bit in range(3)]
    body = vco_body(runs, trim, f"{vctrl}", enable_wave, band_waves)
    control = ["save v(vco_p) v(vco_n)", f"tran {STEP:.4e} {stop:.6e} 0 {STEP:.4e}", "wrdata vco_start.txt v(vco_p) v(vco_n)"]
    runs.simulate("vco_start", runs.deck("model VCO start", body, control))
    times, columns = waveform.read_table(runs.folder / "vco_start.txt", ["v(vco_p)", "v(vco_n)"])
    edges = waveform.crossings(times, columns["v(vco_p)"] - columns["v(vco_n)"], 0.0, "rise")

    start = None
    for window_end in numpy.arange(stop, enable_at, -START_WINDOW):
        inside = edges[(edges >= window_end - START_WINDOW) & (edges <= window_end)]
        if len(inside) < 4 or abs((len(inside) - 1) / (inside[-1] - inside[0]) / settled - 1) > START_TOLERANCE:
            start = window_end
            break
    if start is None:
        raise BlockError("the VCO runs at its settled frequency from the first window, so the start was not seen")
    if start > stop - 4 * START_WINDOW:
        raise BlockError(f"the VCO is still more than 0.2 % off {stop - start:.3g} s before the end of the start run")

    # What is left of the start-up after that, as one decaying exponential; none where it does not decay
    centres = numpy.arange(start + START_WINDOW, stop, START_WINDOW)
    offsets = numpy.array([window_frequency(edges, centre - START_WINDOW / 2, centre + START_WINDOW / 2) - settled
                           for centre in centres])
    settle_hz, settle_s = 0.0, 1e-6
    if len(offsets) >= 3 and (numpy.all(offsets > 0) or numpy.all(offsets < 0)):
        slope, intercept = numpy.polyfit(centres - start, numpy.log(abs(offsets)), 1)
        if slope < 0:
            settle_hz, settle_s = float(numpy.sign(offsets[0]) * numpy.exp(intercept)), float(-1 / slope)
    return start - enable_at, settle_hz, settle_s


# FIT
RING_CODES = (0, 3, 6, 9, 12, 15)


def ring_floor_hz(code):
    """A floor under the free-running ring at a trim code, 80 % of the slowest corner (ss: near 300 MHz at
    code 0 and 830 MHz at code 15). Each ring run lasts 7 periods at this floor after its settling time, one
    more than its reading needs, and a run cut short fails its measure."""
    return 0.8 * (300e6 + 35e6 * code)
PUMP_RANGE_FRACTION = 0.8            # working range: both currents above this share of their largest value


def working_range(levels, up, down, preset):
    """Outermost control voltages around the preset where both pump currents stay above 80 % of their largest value."""
    levels = numpy.asarray(levels)
    share = numpy.minimum(numpy.asarray(up) / max(up), numpy.asarray(down) / max(down))
    good = share >= PUMP_RANGE_FRACTION
    middle = int(numpy.argmin(abs(levels - preset)))
    if not good[middle]:
        raise BlockError("the pump is weak at its own preset")
    low = high = middle
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(levels) - 1 and good[high + 1]:
        high += 1
    return float(levels[low]), float(levels[high])


def fit(header, cells, vdd, corner, folder):
    """Params of the model from block runs at this corner, and the details behind them."""
    runs = Runs(header, cells, vdd, folder)
    pump = pump_runs(runs)
    preset = pump["vctrl_preset_v"]

    # Ring at a subset of codes, the rest interpolated; the curve must rise with the code
    measured = ring_runs(runs, RING_CODES, run=lambda code: 5e-9 + 7 / ring_floor_hz(code), settle=5e-9, largest=25e-12,
                         rising=True)
    if numpy.any(numpy.diff(measured) <= 0):
        raise BlockError(f"the ring's free-running frequency does not rise with the trim code: {measured}")
    ring = [float(value) for value in numpy.interp(range(16), RING_CODES, measured)]
    lock_trim = int(numpy.argmin([abs(value - 720e6) for value in ring]))
    lock = lock_runs(runs, lock_trim)

    # Tuning curves, then the lock point of the band nearest 1.44 GHz at the preset
    table = vco_sweep(runs, lock_trim)
    levels = sorted(SWEEP_LEVELS)
    bands = [[list(levels), [float(table[band, level]) for level in levels]] for band in range(BANDS)]
    target = 32 * 45e6
    lock_band = min(range(BANDS), key=lambda band: abs(numpy.interp(preset, *bands[band]) - target))
    voltage, frequency = bands[lock_band]
    if not frequency[0] < target < frequency[-1]:
        raise BlockError(f"band {lock_band} does not reach {target / 1e9:.3f} GHz within {levels[0]} to {levels[-1]} V")
    # The VCO with vctrl on the pump and filter moves every band by one offset, which leaves the lock range in vctrl
    # as it is. The lock band, the lock point and the range are taken on the moved curves.
    loaded_hz, loaded_v = vco_preset_run(runs, lock_trim, lock_band)
    shift = loaded_hz - float(numpy.interp(loaded_v, voltage, frequency))
    moved = Params(bands=[[curve[0], [value + shift for value in curve[1]]] for curve in bands], vctrl_preset_v=loaded_v)
    # The band search runs with vctrl loaded, so a band that the offset brings nearer the target is the lock band
    if moved.lock_band() != lock_band:
        lock_band = moved.lock_band()
        voltage, frequency = bands[lock_band]
    vlock = moved.lock_point(lock_band)[0]
    low, high = lock_range_v(moved, lock_band)

    # The lock run reads the range from below, in equal steps, after the step at the lock point
    levels_read = [float(value) for value in numpy.linspace(low - RANGE_MARGIN, high + RANGE_MARGIN, RANGE_POINTS)]
    point = vco_lock_run(runs, lock_trim, lock_band, vlock, levels_read, first_slot=LOCK_FIRST_SLOT, read_charge=True)
    span = (min(point["points"]), max(point["points"]))
    curve = {level: value for level, value in zip(voltage, frequency) if not span[0] <= level <= span[1]}
    curve.update({float(level): float(value) for level, value in point["points"].items()})
    bands[lock_band] = [sorted(curve), [curve[level] for level in sorted(curve)]]
    start, settle_hz, settle_s = vco_start_run(runs, lock_trim, lock_band, vlock, point["settled_hz"])
    bands = [[curve[0], [value + shift for value in curve[1]]] for curve in bands]

    low, high = working_range(pump["pump_vctrl_v"], pump["pump_up_a"], pump["pump_dn_a"], preset)
    c2 = pump["c2_filter_f"] + pump["c2_pump_f"] + point["vctrl_cap_f"]
    if loaded_v < low or loaded_v > high:
        raise BlockError(f"the loaded vctrl {loaded_v:.3f} V lies outside the pump's working range")
    params = Params(
        corner=corner,
        icp_up_a=float(numpy.interp(vlock, pump["pump_vctrl_v"], pump["pump_up_a"])),
        icp_dn_a=float(numpy.interp(vlock, pump["pump_vctrl_v"], pump["pump_dn_a"])),
        reset_overlap_s=float(numpy.mean(pump["overlap_s"])),
        r_ohm=pump["r_ohm"], c1_f=pump["c1_f"], c2_f=c2,
        vctrl_preset_v=loaded_v, vctrl_min_v=low, vctrl_max_v=high,
        bands=bands, vco_start_s=float(start), ring_hz=ring,
        lock_low_hz=lock["lock_low_hz"], lock_high_hz=lock["lock_high_hz"],
        divider_delay_s=float(lock["divider_delay_s"]),
        lock_trim=lock_trim,
        pump_vctrl_v=pump["pump_vctrl_v"], pump_up_a=pump["pump_up_a"], pump_dn_a=pump["pump_dn_a"],
        c2_mim_f=pump["c2_filter_f"], vctrl_cap_f=point["vctrl_cap_f"],
        kvco_hz_per_v=float(point["kvco_hz_per_v"]), vco_settle_hz=settle_hz, vco_settle_s=settle_s,
        vco_fast_ratio=point["vco_fast_ratio"], vco_lag_s=point["vco_lag_s"],
        vctrl_cap_fast_ratio=point["vctrl_cap_fast_ratio"], vctrl_charge=point["charge"],
        generator=f"python3 -m sampling_clock.model_bench (--params-out, or params.json in its run folder), block runs at {corner}",
    )
    params.check()
    (runs.folder / "cpu_seconds.txt").write_text("".join(f"{name} {seconds:.1f}\n" for name, seconds in runs.cpu.items()))
    details = {"cpu_s": dict(runs.cpu), "lock_band": lock_band, "vlock_v": vlock, "pump_c2_f": pump["c2_pump_f"],
               "ring_measured_codes": list(RING_CODES), "lock_resolution_hz": lock["lock_resolution_hz"],
               "loaded_shift_hz": shift, "pump_preset_v": preset}
    return params, details


def fit_step(header, cells, vdd, corner, folder, band, trim):
    """Params for a phase step from preset codes: pump, filter, divider delay and the preset band around the preset.

    The ring's free-running frequencies and lock range are not measured here, so they keep their typed-in values,
    and the ring is taken as locked, as the transistor loop run needs it to be. The VCO is taken as settled when
    the pump comes on, 0.37 us after vco_en in the loop run."""
    runs = Runs(header, cells, vdd, folder)
    pump = pump_runs(runs, STEP_PUMP_LEVELS)
    preset = pump["vctrl_preset_v"]
    locked, times, columns = locked_run(runs, 1.44e9, trim, "lock_1440")
    if not locked:
        raise BlockError(f"the ring does not lock to 1.44 GHz at trim {trim}")
    delay = divider_delay(times, columns)

    # The transistor loop dips about 0.25 V below the preset at tt and settles 0.11 V above it at ss. The lowest
    # point comes last, so it does not change how the others are approached.
    point = vco_lock_run(runs, trim, band, preset, [preset + offset for offset in (-0.2, 0.2, 0.45, -0.35)], slot=50e-9)
    loaded_hz, loaded_v = vco_preset_run(runs, trim, band)

    # The other bands are the preset band moved by a band step each, so that the preset band stays the nearest
    voltage, frequency, shift = loaded_curve(point["points"], loaded_hz, loaded_v)
    bands = [[voltage, [value + 40e6 * (band - code) for value in frequency]] for code in range(BANDS)]
    params = Params(
        corner=corner,
        icp_up_a=float(numpy.interp(preset, pump["pump_vctrl_v"], pump["pump_up_a"])),
        icp_dn_a=float(numpy.interp(preset, pump["pump_vctrl_v"], pump["pump_dn_a"])),
        reset_overlap_s=float(numpy.mean(pump["overlap_s"])),
        r_ohm=pump["r_ohm"], c1_f=pump["c1_f"],
        c2_f=pump["c2_filter_f"] + pump["c2_pump_f"] + point["vctrl_cap_f"],
        vctrl_preset_v=loaded_v, vctrl_min_v=min(pump["pump_vctrl_v"]), vctrl_max_v=max(pump["pump_vctrl_v"]),
        bands=bands, divider_delay_s=float(delay), lock_trim=trim,
        vco_start_s=0.0, vco_settle_hz=0.0,
        pump_vctrl_v=pump["pump_vctrl_v"], pump_up_a=pump["pump_up_a"], pump_dn_a=pump["pump_dn_a"],
        c2_mim_f=pump["c2_filter_f"], vctrl_cap_f=point["vctrl_cap_f"],
        vco_fast_ratio=point["vco_fast_ratio"], vco_lag_s=point["vco_lag_s"],
        vctrl_cap_fast_ratio=point["vctrl_cap_fast_ratio"],
        generator=f"step fit at {corner}: preset band {band} only, moved {shift / 1e6:.2f} MHz onto the VCO with "
                  f"vctrl on the pump and filter; ring frequencies and lock range typed in; VCO taken as settled",
    )
    params.check()
    return params, dict(runs.cpu)
