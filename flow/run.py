import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sampling_clock import logic  # noqa: E402

DESIGN = "pll_ctrl"
PLATFORM = "sky130hd"
VARIANT = "base"
CONFIG = ROOT / "flow" / DESIGN / "config.mk"
WORK = ROOT / "build" / "flow" / DESIGN
CORNERS = ("slow", "fast")
NETLISTS = ("1_2_yosys.v", "6_final.v")

# A fixed thread count, so that the routed result does not depend on the machine. Two suit a CI machine with two
# cores and halve the router's wall time.
THREADS = 2


class FlowError(Exception):
    pass


# REPORT PARSING
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CORNER_LINE = re.compile(r"corner (\S+)")
SLACK_LINE = re.compile(r"worst slack (max|min) " + NUMBER)
UNTIMED_NS = 1e6
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")


def corner_slacks(text):
    """Setup and hold slack of each corner from the report written after the final extraction."""
    slacks = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = CORNER_LINE.fullmatch(line)
        slack = SLACK_LINE.fullmatch(line)
        if heading:
            corner = heading.group(1)
            if corner in slacks:
                raise FlowError(f"corner {corner} reported twice")
            slacks[corner] = {}
        elif slack and corner is not None:
            kind = "setup" if slack.group(1) == "max" else "hold"
            if kind in slacks[corner]:
                raise FlowError(f"{kind} slack of corner {corner} reported twice")
            value = float(slack.group(2))
            # OpenSTA gives 1e30 where a corner has no timed path, which would read as a huge slack
            if abs(value) > UNTIMED_NS:
                raise FlowError(f"corner {corner} has no timed {kind} path")
            slacks[corner][kind] = value
        else:
            raise FlowError(f"corner slack report line {number} not understood: {line!r}")
    for name in CORNERS:
        if name not in slacks:
            raise FlowError(f"no slack for corner {name}")
        for kind in ("setup", "hold"):
            if kind not in slacks[name]:
                raise FlowError(f"no {kind} slack for corner {name}")
    return slacks


def worst_slacks(slacks):
    """The smaller setup and hold slack over the corners, with the corner that gave each."""
    worst = {}
    for kind in ("setup", "hold"):
        corner = min(CORNERS, key=lambda name: slacks[name][kind])
        worst[kind] = (slacks[corner][kind], corner)
    return worst


def route_violations(log_text):
    """The detailed router's violation count after its last iteration."""
    if "Complete detail routing" not in log_text:
        raise FlowError("the detailed router did not complete")
    counts = []
    for line in log_text.splitlines():
        if "DRT-0199" in line:
            found = VIOLATIONS_LINE.search(line)
            if not found:
                raise FlowError(f"router violation line not understood: {line.strip()!r}")
            counts.append(int(found.group(1)))
    if not counts:
        raise FlowError("the router log gives no violation count")
    return counts[-1]


def drc_report_violations(text):
    """Violations listed in the detailed router's DRC report, which it leaves empty when it has none."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line and not line.startswith((" ", "\t", "srcs:", "bbox")):
            raise FlowError(f"router DRC report line {number} not understood: {line!r}")
    return count


def antenna_violations(log_text):
    """Nets that the antenna check after detailed routing still finds."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    if not found:
        raise FlowError("the route log gives no antenna check result")
    return int(found[-1])


def drc_items(text):
    """Markers in the KLayout DRC report of the final GDS, each counted as often as its multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report not readable: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("KLayout DRC report has no item list")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"KLayout DRC item multiplicity not understood: {multiplicity!r}")
        count += int(multiplicity)
    return count


# FLOW
def run_flow(work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
               f"NUM_CORES={THREADS}", str(work / "logs" / PLATFORM / DESIGN / VARIANT / "6_report.log"), "drc"]
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow stopped with exit code {}:\n{}".format(result.returncode, "\n".join(tail)))


def read(path):
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    route_log = read(logs / "5_2_route.log")
    violations = route_violations(route_log)
    listed = drc_report_violations(read(reports / "5_route_drc.rpt"))
    if listed != violations:
        raise FlowError(f"the router counts {violations} violations and its DRC report lists {listed}")
    antennas = antenna_violations(route_log)
    drc = drc_items(read(reports / "6_drc.lyrdb"))
    return slacks, {"router": violations, "antenna": antennas, "drc": drc}


def gate_level(work):
    """The reset and cold-start cases of the logic bench on the synthesised and the routed netlist."""
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    failed = []
    for name in NETLISTS:
        failures, cases, entries = logic.run_netlist(work / "gate" / Path(name).stem, results / name)
        for entry in entries:
            first_line = entry["message"].splitlines()[0] if entry["message"] else ""
            notes = ", ".join(f"{key} {value}" for key, value in entry["notes"].items() if key != "registers")
            print(f"{name} case {entry['case']:24s} {entry['result']} {first_line}  {notes}".rstrip())
        if failures:
            failed.append(f"{failures} of {cases} cases on {name}")
    if failed:
        raise FlowError("gate-level cases failed: " + ", ".join(failed))


def main():
    start = time.monotonic()
    try:
        run_flow(WORK)
        slacks, violations = figures(WORK)
        gate_level(WORK)
    except (FlowError, logic.BenchError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"corner {corner}: setup slack {slacks[corner]['setup']:.3f} ns, "
              f"hold slack {slacks[corner]['hold']:.3f} ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall {time.monotonic() - start:.0f} s, cpu {usage.ru_utime + usage.ru_stime:.0f} s, "
          f"{THREADS} threads")
    worst = worst_slacks(slacks)
    print(f"setup_slack_ns = {worst['setup'][0]:.3f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.3f}")
    print(f"router {violations['router']}, antenna {violations['antenna']}, KLayout DRC {violations['drc']}")
    print(f"route_violations = {sum(violations.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
