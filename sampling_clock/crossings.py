import argparse
import copy
import functools
import json
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OUT = ROOT / "build/crossings"
LIMITS = ROOT / "signoff/sampling_clock.limits.toml"
PROJECT = ROOT / "signoff/sampling_clock.toml"
WORKERS = 3

# Leaf cells as sign-off simulates them: every schematic, and the drawn ILFD from its extraction
CELLS = ("bias", "vddc", "pfd", "cp", "lpf", "vco", "ilfd_dac", "tapbuf", "tspc_div2", "outbuf", "late_delay")
EXTRACTED = ROOT / "build/extracted/ilfd.spice"
LOOP_BLOCKS = ("bias", "vddc", "pfd", "cp", "lpf", "vco", "ilfd", "ilfd_dac", "tapbuf", "tspc_div2", "outbuf")

# The loop's preset band of each process, for the ilfd deck when the vco run gave no lock band
PRESET_BAND = {"tt": 2, "ss": 1, "ff": 4}


class CrossingError(Exception):
    pass


# CORNERS
@dataclass(frozen=True)
class Corner:
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    def describe(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}"


def signoff_corners(path=LIMITS):
    """The corners of the locked limits file."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    corners = {}
    for entry in data.get("corner", []):
        try:
            corners[entry["name"]] = Corner(entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise CrossingError(f"{path}: corner {entry.get('name')} is incomplete ({error})") from None
    return corners


def choose_crossings(corners):
    """The crossings that the sign-off corners leave out.

    The slow corner is taken cold and the fast one hot at the lowest supply. The passives are then set against
    the transistors: the sign-off pairs slow devices with high resistors and capacitors (lowest VCO band, longest
    RC delays, lowest pump current) and fast devices with low ones, so the crossings pair them the other way."""
    by_process = {corner.process: corner for corner in corners.values()}
    if missing := [name for name in ("ss", "ff") if name not in by_process]:
        raise CrossingError(f"no {' or '.join(missing)} corner among the sign-off corners")
    slow, fast = by_process["ss"], by_process["ff"]
    if (slow.res, slow.cap) == (fast.res, fast.cap):
        raise CrossingError("the slow and fast corners have the same passives, so there is nothing to set against")
    cold = min(corner.temp for corner in corners.values())
    hot = max(corner.temp for corner in corners.values())
    low = min(corner.vdd for corner in corners.values())
    crossings = {
        "ss_cold": Corner("ss", slow.vdd, cold, slow.res, slow.cap),
        "ff_hot": Corner("ff", low, hot, fast.res, fast.cap),
        "ss_rc_low": Corner("ss", slow.vdd, slow.temp, fast.res, fast.cap),
        "ff_rc_high": Corner("ff", fast.vdd, fast.temp, slow.res, slow.cap),
    }
    for name, crossing in crossings.items():
        if crossing in corners.values():
            raise CrossingError(f"crossing {name} is a sign-off corner already")
    return crossings


def hold_pairs(corners, crossings):
    """Calibrated cold and held hot at the lowest supply: slow devices, and fast devices."""
    return {
        "ss_hold": ("ss_cold", "ss"),
        "ff_hold": ("ff", "ff_hot"),
    }


# MODEL HEADER
def _rescap(level):
    return {"nom": "typical"}.get(level, level)


def header(corner, pdk=PDK_ROOT, deck_vdd=True):
    """The kit's models for a corner, composed from the library's own pieces as sign-off composes them."""
    for level in (corner.res, corner.cap):
        if level not in ("low", "nom", "high"):
            raise CrossingError(f"passive corner '{level}' is not low, nom or high")
    base = Path(pdk) / "sky130A/libs.tech/combined"
    if not (base / f"continuous/parameters_fet_{corner.process}.spice").exists():
        raise CrossingError(f"no transistor corner '{corner.process}' under {base}")
    lines = [f"* crossing: {corner.describe()}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    pieces = [f"continuous/parameters_fet_{corner.process}.spice",
              f"continuous/parameters_res_{corner.res}.spice",
              f"continuous/parameters_cap_{corner.cap}.spice",
              *(f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")),
              f"corners/{corner.process}.spice",
              f"corners/{corner.process}/specialized_cells.spice",
              f"rescap/res_{_rescap(corner.res)}__cap_{_rescap(corner.cap)}.spice",
              f"rescap/res_{_rescap(corner.res)}__cap_{_rescap(corner.cap)}__lin.spice"]
    lines += [f".include {base / piece}" for piece in pieces]
    lines += [".option seed=1", f".temp {corner.temp:g}"]
    if deck_vdd:
        lines.append(f".param vdd={corner.vdd:g}")
    return "\n".join(lines) + "\n"


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


# DECKS
def cell_lines(extracted=EXTRACTED):
    if not Path(extracted).exists():
        raise CrossingError(f"{extracted} is missing: run make layout and signoff extract")
    lines = []
    for cell in CELLS:
        path = ROOT / "build/netlist" / f"{cell}.spice"
        if not path.exists():
            raise CrossingError(f"{path} is missing: run make netlists")
        lines.append(f".include {path}")
    lines.append(f".include {extracted}")
    return lines


def signoff_deck(text, corner, cells, band=None):
    """A bench deck as sign-off runs it: title, the corner's models and supply, the cells, then the deck."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].startswith((".", "*")):
        raise CrossingError("the deck has no title line")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(PDK_ROOT))
    if band is not None:
        body, count = re.subn(r"^\.param band = .*$", f".param band = {int(band)}", body, flags=re.MULTILINE)
        if count != 1:
            raise CrossingError("the deck has no single '.param band' line to set the crossing's band")
    return "\n".join([lines[0], header(corner).rstrip(), *cells, body]) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def block_deck(text, corner, vddc=None):
    """A block bench with its own corner lines replaced by the crossing's, and its includes made absolute."""
    out = []
    replaced = {"lib": 0, "temp": 0, "supply": 0, "vddc": 0}
    for line in text.splitlines():
        if re.match(r"\s*\.lib\s+\S*sky130\.lib\.spice", line, re.IGNORECASE):
            replaced["lib"] += 1
            continue
        if re.match(r"\s*\.include\s+\S*/continuous/parameters_(res|cap)_\w+\.spice", line, re.IGNORECASE):
            continue
        if re.match(r"\s*\.temp\s", line, re.IGNORECASE):
            out.append(f".temp {corner.temp:g}")
            replaced["temp"] += 1
            continue
        if re.match(r"\s*\.param\s", line, re.IGNORECASE):
            line, count = re.subn(rf"\b(vsup|vdd)=({NUMBER})(?=\s|$)", lambda m: f"{m.group(1)}={corner.vdd:g}", line)
            replaced["supply"] += count
            line, count = re.subn(rf"\btcorner=({NUMBER})(?=\s|$)", f"tcorner={corner.temp:g}", line)
            replaced["temp"] += count
            if re.search(rf"\bvddc=({NUMBER})(?=\s|$)", line):
                if vddc is None:
                    raise CrossingError("the bench sets vddc, and the crossing has no vddc level")
                line = re.sub(rf"\bvddc=({NUMBER})(?=\s|$)", f"vddc={vddc:.4g}", line)
                replaced["vddc"] += 1
        match = re.match(r"(\s*\.include\s+)(['\"]?)(\S+?)\2\s*$", line, re.IGNORECASE)
        if match:
            line = match.group(1) + str(include_path(match.group(3)))
        out.append(line)
    if replaced["lib"] != 1:
        raise CrossingError(f"the bench has {replaced['lib']} kit .lib lines, expected one")
    if not replaced["temp"] or not (replaced["supply"] or replaced["vddc"]):
        raise CrossingError("the bench sets no temperature or no supply that the crossing could replace")
    return "\n".join([out[0], header(corner, deck_vdd=False).rstrip(), *out[1:]]) + "\n"


def include_path(path):
    """An include of a bench, found in this worktree whether it was written from the root, the bench's folder or
    another checkout's root."""
    path = path.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", str(PDK_ROOT))
    if path.startswith(str(PDK_ROOT)):
        return Path(path)
    if path.endswith("build/netlist/ilfd.spice"):
        if not EXTRACTED.exists():
            raise CrossingError(f"{EXTRACTED} is missing: run make layout and signoff extract")
        return EXTRACTED
    for marker in ("build/netlist/", "spice/"):
        if marker in path:
            local = ROOT / (marker + path.split(marker, 1)[1])
            if not local.exists():
                raise CrossingError(f"{local} is missing")
            return local
    raise CrossingError(f"include {path} is neither a netlist nor a spice file of the project")


# FIGURES
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+from=.*)?\s*$")
TROUBLE = re.compile(r"\bfail|\berror\b|refus|no figure|no lock figure|still moving|never|not monotonic|aborted|"
                     r"timestep too small|singular matrix", re.IGNORECASE)
QUIET = re.compile(r"^(Warning: (Dynamic gmin stepping failed|True gmin stepping failed|singular matrix)|"
                   r"failed = 0$|Note: .*)", re.IGNORECASE)


def read_figures(text):
    """Figures printed as 'name = number', and the lines that report a failure. A figure printed twice keeps
    its last value; a figure whose value is not a number is a failure of its own."""
    figures, troubles = {}, []
    for line in text.splitlines():
        stripped = line.strip()
        match = FIGURE.match(stripped)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                troubles.append(f"'{stripped}' holds no number")
                continue
            if not math.isfinite(value):
                troubles.append(f"'{stripped}' is not finite")
                continue
            figures[match.group(1)] = value
            if match.group(1) == "failed" and value != 0:
                troubles.append(stripped)
            continue
        if TROUBLE.search(stripped) and not QUIET.match(stripped):
            troubles.append(stripped)
    return figures, troubles


def missing_figures(figures, required):
    """Required figures not printed; a tuple in the list is met by any one of its names."""
    missing = []
    for name in required:
        names = name if isinstance(name, tuple) else (name,)
        if not any(item in figures for item in names):
            missing.append(" or ".join(names))
    return missing


# LIMITS
def spec_limits(paths=(LIMITS, PROJECT)):
    """Limits of the specification's and the project's rows on one deck figure at every corner: (min, max, row)."""
    limits = {}
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{path}: {error}") from None
        for row in data.get("spec", []):
            if row.get("samples") or row.get("stretch") or row.get("corners"):
                continue
            figure = row.get("figure", "")
            if "." not in figure:
                raise CrossingError(f"{path}: row {row.get('name')} has no BENCH.FIGURE")
            limits.setdefault(figure, []).append((row.get("min"), row.get("max"), row["name"]))
    return limits


# Plan figures with no row of their own, from the design review's findings
PLAN_LIMITS = {
    "bias.icp_r_rel": [(0.9, 1.1, "plan: Icp R within 10 % of typical (R7)")],
    "vddc.rejection_db": [(20, None, "plan: 20 dB at 10 MHz (R2)")],
    "vddc.vddc_settle_us": [(None, 4.0, "plan: settled within the 4.0 us wait")],
    "cp.dummy_error_mv": [(None, 20, "plan: dummy within 20 mV of vctrl (T9)")],
    "ilfd.lock_low_ghz": [(None, 0.84, "plan: lock range from 0.84 GHz")],
    "ilfd.lock_high_ghz": [(2.04, None, "plan: lock range to 2.04 GHz")],
    "model.icp_r_relative": [(0.9, 1.1, "plan: Icp R within 10 % of nominal (R7)")],
    "hold.vctrl_held_v": [(0.4, 1.4, "review R5: vctrl held hot within 0.4 to 1.4 V")],
    "hold.bandwidth_held_mhz": [(1, 3, "spec: bandwidth")],
    "hold.phase_margin_held_deg": [(50, None, "spec: phase_margin")],
    "hold.icp_r_held_relative": [(0.9, 1.1, "plan: Icp R within 10 % of nominal (R7)")],
    "supply.supply_dj_pp_ps": [(None, 10, "supply_dj")],
    "supply_long_settle.supply_dj_pp_ps": [(None, 10, "supply_dj")],
    "model_long_start.bandwidth_mhz": [(1, 3, "bandwidth")],
    "model_long_start.phase_margin_deg": [(50, None, "phase_margin")],
    "model_long_start.lock_time_us": [(None, 40, "lock_time")],
    "model_long_start.icp_r_relative": [(0.9, 1.1, "plan: Icp R within 10 % of nominal (R7)")],
}


def judge(value, low, high):
    if low is not None and value < low:
        return "miss"
    if high is not None and value > high:
        return "miss"
    return "met"


def verdicts(bench, figures, limits):
    """(figure, value, limit text, verdict) for every figure of the bench that a limit bears on."""
    rows = []
    for key, entries in limits.items():
        name_bench, name = key.split(".", 1)
        if name_bench != bench or name not in figures:
            continue
        for low, high, row in entries:
            bound = " to ".join(f"{value:g}" for value in (low, high) if value is not None)
            text = (f"at least {low:g}" if high is None else f"at most {high:g}" if low is None else bound) + f" ({row})"
            rows.append((name, figures[name], text, judge(figures[name], low, high)))
    return rows


# BENCHES
@dataclass
class Bench:
    name: str
    deck: str
    kind: str                   # "signoff" decks take sign-off's header and cells; "block" decks carry their own
    required: tuple
    needs: tuple = ()           # benches of the same crossing that must run first
    post: str = ""


BENCHES = (
    Bench("vco", "benches/vco.sp", "signoff",
          ("f_low_ghz", "f_high_ghz", "overlap_mhz", "lock_band", "lock_vctrl_v", "kvco_mhz_per_v", "start_us")),
    Bench("vddc", "benches/blocks/vddc.sp", "block", ("vddc_dc_v", "vddc_settle_us", "vddc_v", "rejection_db")),
    Bench("ilfd", "benches/ilfd.sp", "signoff",
          ("trim_step_min_mhz", "trim_code", "vco_ghz", "vco_locked", ("lock_low_ghz", "lock_low_below_ghz"),
           ("lock_high_ghz", "lock_high_above_ghz"), "quad_error_deg", "duty_error_pct"),
          needs=("vco",), post="benches/ilfd_post.py"),
    Bench("window", "benches/window.sp", "signoff", ("ref_delay_ns", "fb_delay_ns", "delay_ns", "window_skew_ps")),
    Bench("bias", "benches/blocks/bias.sp", "block", ("icp_ua", "icp_r_rel", "vtail_v", "vpreset_v", "start_fast_us")),
    Bench("cp", "benches/blocks/cp.sp", "block", ("icp_up_ua", "icp_dn_ua", "dummy_error_mv", "power_mw")),
    Bench("pfd", "benches/blocks/pfd.sp", "block", ("reset_pulse_ps", "up_skew_ps", "dn_skew_ps", "gain_ratio")),
    Bench("outbuf", "benches/blocks/outbuf.sp", "block", ("rise_ps", "fall_ps", "delay_ps", "duty_error_pct"),
          needs=("vddc",)),
    Bench("tspc", "benches/blocks/tspc.sp", "block", ("fmax_ghz", "states_dividing"), needs=("vddc",)),
    Bench("vco_slice", "benches/blocks/vco_slice.sp", "block", ("c_max_ff", "c_min_ff")),
)
BENCH_BY_NAME = {bench.name: bench for bench in BENCHES}


def prepare(bench, corner, folder, earlier):
    """Write the run folder of one bench at one crossing; returns notes on what was taken from earlier runs."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    text = (ROOT / bench.deck).read_text()
    notes = []
    if bench.kind == "signoff":
        band = None
        if bench.name == "ilfd":
            band = earlier.get("vco", {}).get("lock_band")
            if band is None or band < 0:
                band = PRESET_BAND[corner.process]
                notes.append(f"band {band}, the loop's preset for {corner.process}: the vco run gave no lock band")
            else:
                band = int(round(band))
                notes.append(f"band {band}, the vco run's lock band at this crossing")
        deck = signoff_deck(text, corner, cell_lines(), band)
    else:
        vddc = earlier.get("vddc", {}).get("vddc_dc_v")
        if bench.needs and "vddc" in bench.needs:
            if vddc is None:
                raise CrossingError("the vddc run at this crossing gave no vddc level")
            notes.append(f"vddc {vddc:.4g} V, from the vddc run at this crossing")
        deck = block_deck(text, corner, vddc)
    (folder / "run.sp").write_text(deck)
    return notes


def run_command(command, folder, env=None, log_name="run.log"):
    """Run one process to its end; its log, exit status and CPU seconds (its own and its children's)."""
    with open(folder / log_name, "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return (folder / log_name).read_text(errors="replace"), process.returncode, usage.ru_utime + usage.ru_stime


def deck_env(folder, corner):
    env = dict(os.environ)
    env["SPICE_USERINIT_DIR"] = str(folder.resolve())
    env.update({"SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_VDD": f"{corner.vdd:g}",
                "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_PROCESS": corner.process})
    return env


def run_bench(bench, corner, folder, earlier):
    result = {"figures": {}, "troubles": [], "notes": [], "cpu_s": 0.0}
    try:
        result["notes"] = prepare(bench, corner, folder, earlier)
    except CrossingError as error:
        result["troubles"].append(f"not run: {error}")
        return result
    env = deck_env(folder, corner)
    log, code, cpu = run_command(["ngspice", "-b", "run.sp"], folder, env)
    result["cpu_s"] = cpu
    figures, troubles = read_figures(log)
    if code != 0:
        troubles.append(f"ngspice exited {code}")
    if bench.post:
        post_log, post_code, post_cpu = run_command([sys.executable, str(ROOT / bench.post)], folder, env, "post.log")
        result["cpu_s"] += post_cpu
        post_figures, post_troubles = read_figures(post_log)
        figures.update(post_figures)
        troubles += post_troubles
        if post_code != 0:
            troubles.append(f"{bench.post} exited {post_code}")
    troubles += [f"no value for {name}" for name in missing_figures(figures, bench.required)]
    result["figures"], result["troubles"] = figures, troubles
    return result


# MODEL AT A CROSSING
MODEL_REQUIRED = ("bandwidth_mhz", "phase_margin_deg", "bandwidth_lock_mhz", "phase_margin_lock_deg", "icp_r_relative",
                  "vctrl_lock_v", "kvco_mhz_per_v", "lock_band", "lock_trim")
SUPPLY_REQUIRED = ("supply_dj_pp_ps", "supply_dj_vco_pp_ps", "supply_dj_edge_pp_ps", "vco_pushing_mhz_per_v")
HOLD_REQUIRED = ("cold_band", "cold_trim", "vctrl_held_v", "bandwidth_held_mhz", "phase_margin_held_deg",
                 "icp_r_held_relative")


def model_cells(folder):
    """Leaf cells for the model's block runs: the schematics, and the drawn ILFD's extraction with its fingers merged."""
    from sampling_clock import fingers

    if not EXTRACTED.exists():
        raise CrossingError(f"{EXTRACTED} is missing: run make layout and signoff extract")
    merged = folder / "ilfd_extracted.spice"
    merged.write_text(fingers.merge(EXTRACTED.read_text()))
    lines = [f".include {ROOT / 'build/netlist' / f'{cell}.spice'}" for cell in LOOP_BLOCKS if cell != "ilfd"]
    lines.append(f".include {merged.resolve()}")
    return "\n".join(lines) + "\n"


def model_figures(params, figures=None):
    """Loop figures of fitted parameters; the lock point's come first, so that they stay in figures when a later
    step fails."""
    from sampling_clock import model

    figures = {} if figures is None else figures
    vlock, kvco = params.lock_point()
    unity, margin = model.loop_figures(params)
    up, down = params.pump_a(vlock)
    figures.update({"bandwidth_lock_mhz": unity / 1e6, "phase_margin_lock_deg": margin,
                    "icp_r_relative": icp_r_relative(params, up, down), "vctrl_lock_v": vlock,
                    "kvco_mhz_per_v": kvco / 1e6, "lock_band": params.lock_band(), "lock_trim": params.lock_trim})
    judged = model.judged_loop(params)
    low, high = model.lock_range_v(params)
    figures.update({
        "bandwidth_mhz": judged["bandwidth_hz"] / 1e6, "phase_margin_deg": judged["phase_margin_deg"],
        "bandwidth_low_gain_mhz": judged["bandwidth_low_hz"] / 1e6,
        "bandwidth_high_gain_mhz": judged["bandwidth_high_hz"] / 1e6,
        "icp_r_relative": icp_r_relative(params, up, down),
        "vctrl_lock_v": vlock, "kvco_mhz_per_v": kvco / 1e6, "lock_band": params.lock_band(),
        "lock_trim": params.lock_trim, "lock_range_low_v": low, "lock_range_high_v": high,
        "icp_ua": (up + down) / 2 * 1e6, "r_kohm": params.r_ohm / 1e3, "c2_pf": params.c2_f * 1e12,
        "vctrl_preset_v": params.vctrl_preset_v,
    })
    start = model.cold_start(params, model.LOCK_PHASES)
    figures["lock_time_us"] = start["lock_time_s"] * 1e6
    figures["cal_band"] = start["band"]
    figures["cal_trim"] = start["trim"]
    figures["cal_vctrl_v"] = start["vctrl_v"]
    return figures


def icp_r_relative(params, up, down):
    return (up + down) / 2 * params.r_ohm / (params.icp_nominal_a * params.r_nominal_ohm)


LONG_START = 640e-9


def long_start_run(blocks, stop):
    """The model fit's VCO start run with a longer run. At the cold crossings with high resistors and capacitors the
    VCO comes within 0.2 % about 0.3 us after vco_en, and the fit's own 320 ns run then ends inside the four
    windows it needs after the start."""
    return functools.partial(blocks.vco_start_run, stop=stop)


def model_main(name, corner, folder, start_run=None):
    """Fit the model's blocks at one corner and print its loop figures."""
    from sampling_clock import blocks

    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    if start_run:
        if not callable(getattr(blocks, "vco_start_run", None)):
            raise CrossingError("blocks has no vco_start_run to lengthen")
        blocks.vco_start_run = long_start_run(blocks, start_run)
    params, _ = blocks.fit(header(corner), model_cells(folder), corner.vdd, name, folder / "blocks")
    params.to_json(folder / "params.json")
    print_figures(params)


def print_figures(params):
    figures = {}
    try:
        model_figures(params, figures)
    finally:
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}")


LONG_SETTLE = 300e-9


def long_settle_sensitivities(supply, header_text, cells, folder, band, vctrl, settle):
    """supply.sensitivities with a longer settle before the judged ripple periods of the edge run. At ss and -40 C an
    output delay still drifts after the 40 ns of the supply runs, while the VCO comes within 0.2 % only after about
    0.3 us."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, vdd, _ = supply.settings(header_text)
    runs = (("supply_edges", supply.deck_text, settle + supply.PERIODS / supply.RIPPLE_HZ),
            ("supply_vco", supply.vco_deck_text, supply.TWIN_SETTLE + supply.TWIN_PERIODS / supply.RIPPLE_HZ))
    seconds = 0.0
    for name, text, stop in runs:
        deck = folder / f"{name}.sp"
        deck.write_text(text(header_text, cells, vdd, band, stop, f"{name}.txt", vctrl))
        seconds += supply.simulate(deck, folder)
    figures = supply.analyse(folder / "supply_edges.txt", folder / "supply_vco.txt", vdd, start=settle)
    figures.update({"band": band, "vctrl_v": vctrl, "cpu_minutes": seconds / 60})
    return figures


def supply_main(name, corner, folder, settle=None):
    """Supply ripple at the fitted lock point of a crossing, and the model's deterministic jitter from it."""
    from sampling_clock import model, supply

    path = fitted_params(folder.parent)
    if path is None:
        raise CrossingError(f"no fitted parameters under {folder.parent}")
    params = model.Params.from_json(path)
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
    # The supply runs name their corner's preset band from this, and are given the fitted band instead
    os.environ["SIGNOFF_CORNER"] = corner.process
    vlock, _ = params.lock_point()
    if settle:
        params.supply = long_settle_sensitivities(supply, header(corner), model_cells(folder), folder / "runs",
                                                  params.lock_band(), vlock, settle)
    else:
        params.supply = supply.sensitivities(header(corner), model_cells(folder), folder / "runs",
                                             band=params.lock_band(), vctrl=vlock)
    params.to_json(folder / "params_supply.json")
    total, vco_part, edge_part = model.supply_dj_ps(params)
    figures = {"supply_dj_pp_ps": total, "supply_dj_vco_pp_ps": vco_part, "supply_dj_edge_pp_ps": edge_part,
               "vco_pushing_mhz_per_v": params.supply["vco_pushing_mhz_per_v"], "band": params.lock_band(),
               "vctrl_v": vlock}
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")


def held_loop(cold, hot, cold_lock_high_hz=None):
    """Calibrate with the cold parameters, then hold the band and trim and lock with the hot ones.

    Returns the figures and the reason the held loop failed to lock, or None."""
    from sampling_clock import model

    if cold_lock_high_hz is not None:
        cold = copy.deepcopy(cold)
        cold.lock_high_hz = cold_lock_high_hz
    calibration = model.cold_start(cold, 1)
    band, trim = calibration["band"], calibration["trim"]
    figures = {"cold_band": band, "cold_trim": trim, "cold_vctrl_v": calibration["vctrl_v"], "hot_band": hot.lock_band(),
               "pump_low_v": hot.vctrl_min_v, "pump_high_v": hot.vctrl_max_v}

    # Small-signal loop at the held point: the pump's current and the VCO's gain there
    vctrl, gain = hot.lock_point(band)
    target = hot.n * hot.ref_hz
    reach = abs(float(hot.vco_hz(vctrl, band)) - target)
    if reach > 1e6:
        return figures, f"band {band} misses {target / 1e9:.3f} GHz by {reach / 1e6:.1f} MHz over its tuning curve"
    held = copy.deepcopy(hot)
    up, down = hot.pump_a(vctrl)
    held.pump_vctrl_v, held.pump_up_a, held.pump_dn_a = [], [], []
    held.icp_up_a, held.icp_dn_a = up, down
    unity, margin = model.loop_figures(held, gain)
    figures.update({"vctrl_held_v": vctrl, "kvco_held_mhz_per_v": gain / 1e6, "bandwidth_held_mhz": unity / 1e6,
                    "phase_margin_held_deg": margin, "icp_r_held_relative": icp_r_relative(hot, up, down)})

    # The held codes in the edge-by-edge loop
    pll = model.Pll(hot)
    pll.vco_en = pll.loop_en = False
    sequence = model.Sequencer(pll)
    sequence.run(model.RAIL_WAIT)
    pll.trim = trim
    pll.vco_en = True
    sequence.run(model.VCO_WAIT)
    pll.band = band
    try:
        locked = model.lock_after_enable(sequence)
    except ValueError as error:
        figures["vctrl_held_end_v"] = pll.vctrl
        return figures, f"held run: {error}"
    figures["vctrl_held_run_v"] = locked["vctrl_v"]
    figures["lock_time_held_us"] = locked["lock_time_s"] * 1e6
    return figures, None


def hold_main(cold_path, hot_path, cold_lock_high_hz=None):
    from sampling_clock import model

    figures, trouble = held_loop(model.Params.from_json(cold_path), model.Params.from_json(hot_path), cold_lock_high_hz)
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    if trouble:
        print(f"hold: {trouble}, failed")
        return 1
    return 0


# RESULTS FILE
def result_lines(name, corner, bench, result, limits):
    head = f"{name}\t{bench}"
    lines = [f"{head}\tcorner\t{corner.describe()}"]
    for note in result["notes"]:
        lines.append(f"{head}\tnote\t{note}")
    for figure, value in sorted(result["figures"].items()):
        lines.append(f"{head}\tfigure\t{figure}\t{value:.6g}")
    for figure, value, limit, verdict in verdicts(bench, result["figures"], limits):
        lines.append(f"{head}\t{verdict}\t{figure}\t{value:.6g}\t{limit}")
    for trouble in result["troubles"]:
        lines.append(f"{head}\tfailure\t{trouble}")
    lines.append(f"{head}\tcpu_s\t{result['cpu_s']:.1f}")
    lines.append(f"{head}\tstatus\t{'failed' if result['troubles'] else 'ran'}")
    return lines


def read_results(path):
    """The results file back, as {(crossing, bench): {...}}; a run without its status line, a figure without a
    number or an unknown line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"{path}: cannot be read ({error})") from None
    runs = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split("\t")
        if len(parts) < 4:
            raise CrossingError(f"{path}:{number}: '{line}' has too few fields")
        name, bench, kind = parts[:3]
        run = runs.setdefault((name, bench), {"figures": {}, "verdicts": [], "failures": [], "notes": [],
                                              "status": None, "cpu_s": None})
        try:
            if kind == "figure" and len(parts) == 5:
                run["figures"][parts[3]] = float(parts[4])
            elif kind in ("met", "miss") and len(parts) == 6:
                run["verdicts"].append((parts[3], float(parts[4]), parts[5], kind))
            elif kind == "failure":
                run["failures"].append(parts[3])
            elif kind in ("note", "corner"):
                run["notes"].append(parts[3])
            elif kind == "cpu_s":
                run["cpu_s"] = float(parts[3])
            elif kind == "status" and parts[3] in ("ran", "failed"):
                run["status"] = parts[3]
            else:
                raise CrossingError(f"{path}:{number}: '{line}' is not a results line")
        except ValueError:
            raise CrossingError(f"{path}:{number}: '{line}' holds no number") from None
    for (name, bench), run in runs.items():
        if run["status"] is None:
            raise CrossingError(f"{path}: {name} {bench} has no status line, so the run did not finish")
        if run["status"] == "ran" and run["failures"]:
            raise CrossingError(f"{path}: {name} {bench} says it ran but lists failures")
    return runs


# TABLES
MARKER = ".. Everything below this line is generated by python3 -m sampling_clock.crossings table. Do not edit."
BENCH_ORDER = ("vco", "ilfd", "window", "vddc", "bias", "cp", "pfd", "outbuf", "tspc", "vco_slice", "model",
               "model_long_start", "model_figures", "supply", "supply_long_settle", "hold")


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def tables(runs, commit, limits=None, sources=("results.txt",)):
    """The results as rst tables, one for each bench, with every figure and failure. A figure that a limit bears on
    and that its run did not judge is judged here."""
    limits = {**spec_limits(), **PLAN_LIMITS} if limits is None else limits
    names = []
    for name, _ in runs:
        if name not in names:
            names.append(name)
    lines = [MARKER, "", "Generated tables", "----------------", "",
             "Written by ``python3 -m sampling_clock.crossings table`` from "
             + ", ".join(f"``build/crossings/{name}``" for name in sources)
             + f" (commit {commit}), a later file's run taking the place of an earlier one's. Figures are as printed "
             "by each bench. A judged figure carries its limit and verdict. CPU seconds are those of the bench's "
             "processes on a shared machine.", ""]
    for bench in sorted({bench for _, bench in runs}, key=lambda item: (BENCH_ORDER + (item,)).index(item)):
        here = [name for name in names if (name, bench) in runs]
        figures = []
        for name in here:
            for figure in runs[(name, bench)]["figures"]:
                if figure not in figures:
                    figures.append(figure)
        lines += [f"``{bench}``", "~" * (len(bench) + 4), ""]
        rows = []
        for figure in figures:
            row = [f"``{figure}``"]
            for name in here:
                value = runs[(name, bench)]["figures"].get(figure)
                verdict = [item for item in runs[(name, bench)]["verdicts"] if item[0] == figure]
                if not verdict and value is not None:
                    verdict = [item for item in verdicts(bench, {figure: value}, limits)]
                cell = "" if value is None else f"{value:.5g}"
                if verdict:
                    cell += " " + ", ".join(f"({item[3]}, {item[2]})" for item in verdict)
                row.append(cell)
            rows.append(row)
        rows.append(["status"] + [runs[(name, bench)]["status"] for name in here])
        rows.append(["failures"] + ["; ".join(runs[(name, bench)]["failures"]) or "none" for name in here])
        rows.append(["CPU s"] + ["not recorded" if runs[(name, bench)]["cpu_s"] is None
                                 else f"{runs[(name, bench)]['cpu_s']:.0f}" for name in here])
        lines += rst_table(["figure", *here], rows) + [""]
    return lines


def write_tables(results, document, commit):
    runs = {}
    paths = [results] if isinstance(results, (str, Path)) else list(results)
    for path in paths:
        runs.update(read_results(path))
    path = Path(document)
    text = path.read_text() if path.exists() else ""
    kept = text.split(MARKER)[0].rstrip() + "\n\n" if MARKER in text or text else ""
    path.write_text(kept + "\n".join(tables(runs, commit, sources=[Path(item).name for item in paths])) + "\n")


# SCHEDULE
@dataclass
class Job:
    crossing: str
    bench: str
    needs: tuple
    priority: int


def plan_jobs(crossings, holds, benches=BENCHES, model_corners=(), supply=(), long_start=(), figures=(),
              deck_lock=(), pairs=None, long_settle=()):
    jobs = [Job(name, "supply_long_settle", tuple((name, kind) for kind in FITS), 42) for name in long_settle]
    jobs += [Job(name, "model_figures", tuple((name, kind) for kind in FITS), 45) for name in figures]
    for name in deck_lock:
        cold, hot = (pairs or holds)[name]
        needs = tuple((corner, kind) for corner in (cold, hot) for kind in FITS)
        jobs.append(Job(f"{name}_deck_lock", "hold", needs, 55))
    jobs += [Job(name, "model_long_start", (), 4) for name in long_start]
    for name in supply:
        jobs.append(Job(name, "supply", tuple((name, kind) for kind in FITS), 40))
    for name in crossings:
        for order, bench in enumerate(benches):
            # The vco deck is the longest and the ilfd deck waits for it, so it goes first
            priority = 1 if bench.name == "vco" else 6 if bench.name == "ilfd" else 10 + order
            jobs.append(Job(name, bench.name, tuple((name, need) for need in bench.needs), priority))
    for name in model_corners:
        jobs.append(Job(name, "model", (), 5))
    for name, (cold, hot) in holds.items():
        jobs.append(Job(name, "hold", tuple((corner, kind) for corner in (cold, hot) for kind in FITS), 50))
    return jobs


def run_all(out, only=None, benches=None, results_name="results.txt", long_start=(), figures=(), deck_lock=(),
            long_settle=()):
    corners = signoff_corners()
    crossings = choose_crossings(corners)
    holds = hold_pairs(corners, crossings)
    every = {**corners, **crossings}
    limits = {**spec_limits(), **PLAN_LIMITS}
    chosen = [bench for bench in BENCHES if not benches or bench.name in benches]
    names = [name for name in crossings if not only or name in only]
    model_corners = sorted({corner for pair in holds.values() for corner in pair} | set(names))
    wanted = (lambda kind: not benches or kind in benches)
    jobs = plan_jobs(names, holds if not only and wanted("hold") else {}, chosen,
                     model_corners if wanted("model") else (), names if wanted("supply") else (),
                     long_start or (), figures or (), deck_lock or (), holds, long_settle or ())
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings.json").write_text(json.dumps({name: asdict(corner) for name, corner in every.items()}, indent=1))

    results, lock = {}, threading.Lock()
    results_path = out / results_name
    commit = subprocess.run(["git", "rev-parse", "--short=8", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout
    results_path.write_text(f"# crossing\tbench\tkind\t...; written by python3 -m sampling_clock.crossings at "
                            f"commit {commit.strip() or 'unknown'}\n")
    pending = sorted(jobs, key=lambda job: job.priority)
    running = set()
    done = set()

    def record(job, result):
        corner = every.get(job.crossing) or every[holds[job.crossing.removesuffix("_deck_lock")][1]]
        lines = result_lines(job.crossing, corner, job.bench, result, limits)
        with lock:
            results[(job.crossing, job.bench)] = result
            with open(results_path, "a") as handle:
                handle.write("\n".join(lines) + "\n")
            print("\n".join(line for line in lines if "\tfigure\t" not in line), flush=True)

    def work(job):
        folder = out / job.crossing / job.bench
        if job.bench in ("model", "model_long_start"):
            result = model_job(job.crossing, every[job.crossing], folder, job.bench == "model_long_start")
        elif job.bench in ("supply", "supply_long_settle"):
            result = supply_job(job.crossing, folder, job.bench == "supply_long_settle")
        elif job.bench == "hold":
            cold, hot = holds[job.crossing.removesuffix("_deck_lock")]
            lock_high = None
            if job.crossing.endswith("_deck_lock"):
                lock_high = deck_figure(out, cold, "ilfd", "lock_high_ghz")
                lock_high = None if lock_high is None else lock_high * 1e9
            if job.crossing.endswith("_deck_lock") and lock_high is None:
                result = {"figures": {}, "troubles": [f"not run: no ilfd lock_high_ghz at {cold}"], "notes": [],
                          "cpu_s": 0.0}
            else:
                result = hold_job(out / cold / "model", out / hot / "model", folder, lock_high)
        elif job.bench == "model_figures":
            result = figures_job(out / job.crossing, folder)
        else:
            earlier = {bench: results.get((job.crossing, bench), {}).get("figures", {}) for bench in BENCH_BY_NAME}
            result = run_bench(BENCH_BY_NAME[job.bench], every[job.crossing], folder, earlier)
        record(job, result)
        return job

    threads = []
    condition = threading.Condition()

    def worker():
        while True:
            with condition:
                while True:
                    ready = [job for job in pending if all(need in done or need not in {(j.crossing, j.bench) for j in jobs}
                                                           for need in job.needs)]
                    if ready or not pending:
                        break
                    condition.wait()
                if not pending:
                    return
                job = ready[0]
                pending.remove(job)
                running.add((job.crossing, job.bench))
            try:
                work(job)
            except Exception as error:      # a crash of one job is recorded as its failure, and the others go on
                record(job, {"figures": {}, "troubles": [f"crashed: {error!r}"], "notes": [], "cpu_s": 0.0})
            with condition:
                running.discard((job.crossing, job.bench))
                done.add((job.crossing, job.bench))
                condition.notify_all()

    for _ in range(WORKERS):
        thread = threading.Thread(target=worker)
        thread.start()
        threads.append(thread)
    for thread in threads:
        thread.join()
    runs = read_results(results_path)
    failed = sorted(f"{name} {bench}" for (name, bench), run in runs.items() if run["status"] == "failed")
    missed = sorted(f"{name} {bench} {figure}" for (name, bench), run in runs.items()
                    for figure, _, _, verdict in run["verdicts"] if verdict == "miss")
    print(f"crossings: {len(runs)} runs, {len(failed)} failed, {len(missed)} figures missed their limits")
    for line in failed:
        print(f"failed: {line}")
    for line in missed:
        print(f"missed: {line}")
    return 1 if failed or missed else 0


def model_job(name, corner, folder, long_start=False):
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "sampling_clock.crossings", "model", name]
    if long_start:
        command += ["--start-run", f"{LONG_START:g}"]
    log, code, cpu = run_command(command, folder, dict(os.environ, PYTHONPATH=str(ROOT)))
    figures, troubles = read_figures(log)
    if code != 0:
        troubles.append(f"model fit exited {code}: {last_line(log)}")
    troubles += [f"no value for {item}" for item in missing_figures(figures, MODEL_REQUIRED)]
    notes = ["model fitted to schematic block runs, drawn ILFD extracted"]
    if long_start:
        notes.append(f"VCO start run of the fit lengthened to {LONG_START * 1e9:.0f} ns")
    return {"figures": figures, "troubles": troubles, "notes": notes, "cpu_s": cpu}


FITS = ("model", "model_long_start")    # run folders that hold a crossing's fitted parameters, in order


def fitted_params(crossing_folder):
    for kind in FITS:
        path = Path(crossing_folder) / kind / "params.json"
        if path.exists():
            return path
    return None


def supply_job(name, folder, long_settle=False):
    folder.mkdir(parents=True, exist_ok=True)
    if fitted_params(folder.parent) is None:
        return {"figures": {}, "troubles": [f"not run: no fitted parameters for {name}"], "notes": [], "cpu_s": 0.0}
    command = [sys.executable, "-m", "sampling_clock.crossings", "supply", name]
    if long_settle:
        command += ["--settle", f"{LONG_SETTLE:g}"]
    log, code, cpu = run_command(command, folder, dict(os.environ, PYTHONPATH=str(ROOT)))
    figures, troubles = read_figures(log)
    if code != 0:
        troubles.append(f"supply runs exited {code}: {last_line(log)}")
    troubles += [f"no value for {item}" for item in missing_figures(figures, SUPPLY_REQUIRED)]
    notes = ["supply runs at the fitted lock point, schematic blocks and the extracted ILFD; model supply DJ"]
    if long_settle:
        notes.append(f"edge run settled {LONG_SETTLE * 1e9:.0f} ns before its judged ripple periods")
    return {"figures": figures, "troubles": troubles, "notes": notes, "cpu_s": cpu}


def hold_job(cold_folder, hot_folder, folder, cold_lock_high_hz=None):
    folder.mkdir(parents=True, exist_ok=True)
    paths = [fitted_params(source.parent) for source in (cold_folder, hot_folder)]
    for source, path in zip((cold_folder, hot_folder), paths):
        if path is None:
            return {"figures": {}, "troubles": [f"not run: no whole fit under {source.parent}"], "notes": [], "cpu_s": 0.0}
    extra = [] if cold_lock_high_hz is None else ["--cold-lock-high", f"{cold_lock_high_hz:.6g}"]
    log, code, cpu = run_command([sys.executable, "-m", "sampling_clock.crossings", "hold",
                                  *(str(path.resolve()) for path in paths), *extra], folder,
                                 dict(os.environ, PYTHONPATH=str(ROOT)))
    figures, troubles = read_figures(log)
    if code != 0:
        troubles.append(f"held run exited {code}: {last_line(log)}")
    troubles += [f"no value for {item}" for item in missing_figures(figures, HOLD_REQUIRED)]
    notes = [f"calibrated with {paths[0].relative_to(folder.parent.parent)}, held with {paths[1].relative_to(folder.parent.parent)}"]
    if cold_lock_high_hz is not None:
        notes.append(f"cold ILFD lock range top {cold_lock_high_hz / 1e9:.4g} GHz, from the ilfd deck at the cold "
                     "crossing, in place of the fit's two-step bisection")
    return {"figures": figures, "troubles": troubles, "notes": notes, "cpu_s": cpu}


def figures_job(crossing_folder, folder):
    """The loop figures again from a crossing's fitted parameters, the lock point's kept where a later step fails."""
    folder.mkdir(parents=True, exist_ok=True)
    path = fitted_params(crossing_folder)
    if path is None:
        return {"figures": {}, "troubles": [f"not run: no fit under {crossing_folder}"], "notes": [], "cpu_s": 0.0}
    log, code, cpu = run_command([sys.executable, "-m", "sampling_clock.crossings", "figures", str(path.resolve())],
                                 folder, dict(os.environ, PYTHONPATH=str(ROOT)))
    figures, troubles = read_figures(log)
    if code != 0:
        troubles.append(f"figures exited {code}: {last_line(log)}")
    troubles += [f"no value for {item}" for item in missing_figures(figures, MODEL_REQUIRED)]
    notes = [f"figures from {path.relative_to(folder.parent.parent)}"]
    return {"figures": figures, "troubles": troubles, "notes": notes, "cpu_s": cpu}


def deck_figure(out, crossing, bench, name):
    """A figure of an earlier deck run at a crossing, from the results files of the out folder."""
    for path in sorted(Path(out).glob("results*.txt")):
        run = read_results(path).get((crossing, bench))
        if run and name in run["figures"]:
            return run["figures"][name]
    return None


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Shortest benches and the model at the crossings of the corners")
    parser.add_argument("action", nargs="?", default="run", choices=("run", "list", "model", "hold", "supply", "figures",
                                                                   "table"))
    parser.add_argument("names", nargs="*", help="model and supply: a corner or crossing; hold: cold and hot "
                        "params.json; table: the document, then results files")
    parser.add_argument("--results", default="results.txt", help="run: name of the results file in the out folder")
    parser.add_argument("--commit", help="table: the commit of the run, if not the present one")
    parser.add_argument("--cold-lock-high", type=float, help="hold: the cold ILFD lock range's top, Hz, from the "
                        "ilfd deck, where the fit's two-step bisection leaves it at 1.44 GHz")
    parser.add_argument("--start-run", type=float, help="model: length of the fit's VCO start run, s")
    parser.add_argument("--long-start", nargs="*", help="run: crossings whose model fit takes a longer VCO start run")
    parser.add_argument("--settle", type=float, help="supply: settle of the edge run before its ripple periods, s")
    parser.add_argument("--long-settle", nargs="*", help="run: crossings whose supply runs take a longer settle")
    parser.add_argument("--figures", nargs="*", help="run: crossings whose fitted parameters give their figures again")
    parser.add_argument("--deck-lock", nargs="*", help="run: held runs that take the cold ILFD lock range's top from "
                        "the ilfd deck")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--only", nargs="*", help="crossings to run")
    parser.add_argument("--benches", nargs="*", help="benches to run, 'model' for the model fits, 'none' for none "
                        "but the fits and held runs named by the options below")
    arguments = parser.parse_args(argv)

    try:
        if arguments.action == "list":
            corners = signoff_corners()
            crossings = choose_crossings(corners)
            for name, corner in crossings.items():
                print(f"{name}: {corner.describe()}")
            for name, (cold, hot) in hold_pairs(corners, crossings).items():
                print(f"{name}: calibrated at {cold}, held at {hot}")
            return 0
        if arguments.action in ("model", "supply"):
            corners = signoff_corners()
            every = {**corners, **choose_crossings(corners)}
            if len(arguments.names) != 1 or arguments.names[0] not in every:
                raise CrossingError(f"{arguments.action} takes one of {sorted(every)}")
            if arguments.action == "model":
                model_main(arguments.names[0], every[arguments.names[0]], Path.cwd(), arguments.start_run)
            else:
                supply_main(arguments.names[0], every[arguments.names[0]], Path.cwd(), arguments.settle)
            return 0
        if arguments.action == "table":
            if len(arguments.names) < 2:
                raise CrossingError("table takes the document, then one or more results files")
            commit = arguments.commit or subprocess.run(
                ["git", "rev-parse", "--short=8", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
            write_tables(arguments.names[1:], arguments.names[0], commit or "unknown")
            return 0
        if arguments.action == "hold":
            if len(arguments.names) != 2:
                raise CrossingError("hold takes the cold and the hot params.json")
            return hold_main(*arguments.names, arguments.cold_lock_high)
        if arguments.action == "figures":
            if len(arguments.names) != 1:
                raise CrossingError("figures takes one params.json")
            from sampling_clock import model

            print_figures(model.Params.from_json(arguments.names[0]))
            return 0
        return run_all(Path(arguments.out), arguments.only, arguments.benches, arguments.results, arguments.long_start,
                       arguments.figures, arguments.deck_lock, arguments.long_settle)
    except (CrossingError, ValueError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    except Exception as error:      # a block fit's own error class
        print(f"crossings: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
