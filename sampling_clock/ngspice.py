import math
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# Outside sign-off: process, supply and temperature of each corner
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 85), "ff": ("ff", 1.89, -40)}

# The kit's models bin by finger width only under HSPICE compatibility, which sign-off sets for its own runs
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# LOG CHECKS
# The deck's title line is printed back and may say anything. Gmin stepping may fail on the way to an operating point that source stepping then finds. An operating point
# that is never found still ends the run with an error or an abort.
FATAL = re.compile(r"\berror\b|aborted|failed|singular|timestep too small|doAnalyses: TRAN", re.IGNORECASE)
TOLERATED = ("Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed", "Warning: singular matrix")
PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")
REPORT_SECONDS = 60


class NgspiceError(Exception):
    pass


@dataclass
class Run:
    log: str
    cpu_seconds: float
    wall_seconds: float


# RUN FOLDER
def standalone_init(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())


def standalone_header(process, vdd, temp):
    return f".lib {KIT / 'sky130.lib.spice'} {process}\n.temp {temp}\n.param vdd={vdd}\n"


def expanded_header(process, resistor, capacitor, parameters, vdd, temp):
    """The kit's model files for a corner, listed one by one as the sign-off header lists them."""
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {KIT}/continuous/parameters_fet_{process}.spice",
             f".include {KIT}/continuous/parameters_res_{parameters}.spice",
             f".include {KIT}/continuous/parameters_cap_{parameters}.spice"]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {KIT}/continuous/models_{part}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/res_{resistor}__cap_{capacitor}.spice",
              f".include {KIT}/rescap/res_{resistor}__cap_{capacitor}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


# RUN
def faults(text, tolerated=()):
    """Lines of a log that void its run."""
    allowed = TOLERATED + tuple(tolerated)
    return [line.strip() for line in text.splitlines()
            if FATAL.search(line) and not line.strip().startswith(allowed) and not line.startswith("Circuit: ")]


def progress(text):
    """The last simulated time ngspice reported in its log, or None before the first report."""
    found = PROGRESS.findall(text[-4000:])
    for value in reversed(found):
        try:
            return float(value)
        except ValueError:
            continue
    return None


def report(label, log_path, began, end_s):
    minutes = (time.monotonic() - began) / 60
    try:
        with open(log_path, "rb") as log:
            log.seek(max(0, log_path.stat().st_size - 4000))
            reached = progress(log.read().decode(errors="replace"))
    except OSError:
        reached = None
    if reached is None or end_s is None:
        message = f"{label}: running, {minutes:.0f} min"
    else:
        message = (f"{label}: {reached * 1e6:.3f} of {end_s * 1e6:.3f} us simulated "
                   f"({100 * reached / end_s:.0f} %), {minutes:.0f} min")
    print(message, file=sys.stderr, flush=True)


def run(path, folder=None, tolerated=(), end_s=None, label=None, report_seconds=REPORT_SECONDS):
    """Run a deck in batch mode in its folder and return its log and CPU time; anything wrong voids the run.

    With end_s, the run's progress is reported every report_seconds on stderr, read from the simulated time that
    ngspice prints into its log (none where a .spiceinit sets norefvalue)."""
    path = Path(path)
    folder = Path(folder) if folder is not None else path.parent
    if "set num_threads=1" not in path.read_text(errors="replace"):
        raise NgspiceError(f"{path.name} does not set num_threads=1")
    log_path = folder / (path.stem + ".log")
    label = label or path.stem
    command = ["ngspice", "-b", str(path.resolve())]

    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log:
        if end_s is None:
            done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            returncode = done.returncode
        else:
            process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
            while True:
                try:
                    returncode = process.wait(timeout=report_seconds)
                    break
                except subprocess.TimeoutExpired:
                    report(label, log_path, began, end_s)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - began
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    text = log_path.read_text(errors="replace")
    found = faults(text, tolerated)
    if returncode != 0 or found:
        reason = found[0] if found else f"exit {returncode}"
        raise NgspiceError(f"ngspice failed on {path.name} ({reason}); see {log_path}")
    return Run(text, cpu, wall)


# LOG VALUES
def values(text, names):
    """The last value of each name that the log printed as `name = value`, a meas line's window left aside.

    A missing name, a line of a wanted name without a finite number, or a failed measurement voids the run."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in wanted:
            continue
        name, rest = match.group(1), match.group(2).split()
        try:
            value = float(rest[0])
        except (IndexError, ValueError):
            raise NgspiceError(f"ngspice printed {name} as '{line.strip()}'") from None
        if not math.isfinite(value):
            raise NgspiceError(f"ngspice printed {name} as '{line.strip()}'")
        found[name] = value
    if missing := [name for name in names if name not in found]:
        raise NgspiceError(f"ngspice printed no {', '.join(missing)}")
    return found


def value(text, name):
    return values(text, [name])[name]
