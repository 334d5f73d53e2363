import argparse
import ast
import json
import os
import resource
import shutil
import subprocess
import sys
import textwrap
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "logic" / "pll_ctrl_tb.sv", ROOT / "rtl" / "pll_ctrl.sv"]
TEST_MODULE = "tests.logic.bench"
TEST_FILE = ROOT / "tests" / "logic" / "bench.py"
TOP = "pll_ctrl_tb"
SEED = 1

# GATE-LEVEL RUN
# The kit's cell models run without timing, and every flop gets 100 ps from clock to output, so that a clock tree
# of zero-delay buffers cannot race the data.
CELL_MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
CELL_DEFINES = {"FUNCTIONAL": 1, "UNIT_DELAY": "#0.1"}
GATE_CASES = ["reset_with_ref_running", "reset_with_ref_still", "cold_start_tt"]


class BenchError(Exception):
    pass


def declared_cases(path):
    """Names of the functions in the test module decorated with @case or @case(...)."""
    def is_case(item):
        target = item.func if isinstance(item, ast.Call) else item
        return isinstance(target, ast.Name) and target.id == "case"

    tree = ast.parse(Path(path).read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(is_case(item) for item in node.decorator_list)]


def read_records(path):
    if not path.exists():
        raise BenchError(f"no case records in {path}")
    records = {}
    for line in path.read_text().splitlines():
        entry = json.loads(line)
        records[entry["case"]] = entry
    return records


def reported_cases(path):
    """Test names as cocotb reports them, without the module prefix."""
    if not path.exists():
        raise BenchError(f"cocotb wrote no {path.name}")
    return [item.get("name").split(".")[-1] for item in ElementTree.parse(path).iter("testcase")]


def tally(declared, reported, records):
    """Failures and cases. A crash or a case without its record voids the run."""
    if sorted(reported) != sorted(declared):
        raise BenchError(f"cocotb ran {sorted(reported)}, the module declares {sorted(declared)}")
    missing = [name for name in declared if name not in records]
    if missing:
        raise BenchError(f"cases ended without a record: {missing}")
    crashed = [f"{name}: {records[name]['message']}" for name in declared if records[name]["result"] == "crash"]
    if crashed:
        raise BenchError("cases crashed: " + "; ".join(crashed))
    failures = sum(1 for name in declared if records[name]["result"] == "fail")
    return failures, len(declared)


# RESULTS TABLE
NOTE_FORMATS = {
    "lock_us": "lock at {} us",
    "band": "band {}",
    "trim": "trim {}",
    "worst_offset_ps": "edges within {} ps",
    "cause": "cause {}",
    "cal_fail_us": "``cal_fail`` at {} us",
    "locked": "``locked`` {}",
    "cal_fail": "``cal_fail`` {}",
    "locked_low_us": "``locked`` low after {} us",
    "loop_en_low_us": "``loop_en`` low after {} us",
    "relock_us": "relock {} us after ``ref`` returns",
    "loss_detected_ns": "loss seen in {} ns",
    "slips": "``SLIPS`` {}",
    "failed_runs": "failed runs {}",
    "glitch_spacing_us": "pulses {} us apart",
    "drop_spacing_us": "missing edges {} us apart",
    "loss_limit_us": "loss bound {} us",
    "locked_outside_window_cycles": "{} cycles locked with the edges outside",
    "manual_lock_us": "lock {} us after restart",
    "band_4_vctrl_v": "band 4 needs ``vctrl`` = {} V",
}
UNLISTED_NOTES = ("params", "registers")
SOURCES_RUN = ["rtl", "tests/logic", "tests/cases", "sampling_clock/logic.py", "sampling_clock/model.py"]


def result_text(entry):
    if entry["result"] != "pass":
        return f"{entry['result']}: {entry['message'].splitlines()[0]}"
    figures = [NOTE_FORMATS.get(key, key.replace("_", " ") + " {}").format(value)
               for key, value in entry["notes"].items() if key not in UNLISTED_NOTES]
    return ", ".join(["pass"] + figures)


def source_revision():
    """The commit the run was made from, and whether the files it runs differ from it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=8", "HEAD")
    changed = git("status", "--porcelain", "--", *SOURCES_RUN)
    return f"commit ``{commit}``" + (" with local changes" if changed else "")


def results_table(entries, failures, cases, cpu_s, revision, command):
    for entry in entries:
        missing = [key for key in ("case", "result", "message", "notes", "condition", "expected") if key not in entry]
        if missing:
            raise BenchError(f"record of {entry.get('case', 'a case')} has no {', '.join(missing)}")
    summary = (f"The table below was written by ``{command}`` from its own run of the RTL of {revision} around "
               f"``sampling_clock.model.Pll`` (model, not schematic). The run took {cpu_s:.0f} CPU-s for {cases} "
               f"cases and had {failures} failures.")
    lines = [
        f".. Generated by {command}. Do not edit.",
        "",
        *textwrap.wrap(summary, width=116, break_on_hyphens=False, break_long_words=False),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - case",
        "     - condition",
        "     - expected",
        "     - result",
    ]
    for entry in entries:
        lines += [f"   * - ``{entry['case']}``", f"     - {entry['condition']}", f"     - {entry['expected']}",
                  f"     - {result_text(entry)}"]
    return "\n".join(lines) + "\n"


def run(folder, sources=SOURCES, defines=None, cases=None, build_args=("-Wall",)):
    """Builds and runs the bench on the given sources: every declared case, or the named ones."""
    declared = declared_cases(TEST_FILE)
    if cases is not None:
        unknown = [name for name in cases if name not in declared]
        if unknown:
            raise BenchError(f"the bench declares no case {unknown}")
        declared = list(cases)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed ({error})") from error

    folder.mkdir(parents=True, exist_ok=True)
    records = folder / "cases.jsonl"
    results = folder / "results.xml"
    for stale in (records, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                 defines=defines or {}, build_args=list(build_args), always=True,
                 log_file=folder / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                results_xml=str(results), seed=SEED, log_file=folder / "sim.log", testcase=cases,
                extra_env={"LOGIC_RESULTS": str(records), "PYTHONPATH": python_path, "PYTHONDONTWRITEBYTECODE": "1"})

    entries = read_records(records)
    failures, cases = tally(declared, reported_cases(results), entries)
    return failures, cases, [entries[name] for name in declared]


def run_netlist(folder, netlist, cases=GATE_CASES):
    """The named cases on a gate-level netlist of pll_ctrl with the kit's cell models."""
    netlist = Path(netlist)
    models = [CELL_MODELS / "primitives.v", CELL_MODELS / "sky130_fd_sc_hd.v"]
    missing = [str(path) for path in [netlist, *models] if not path.is_file()]
    if missing:
        raise BenchError(f"no {', '.join(missing)}")
    return run(folder, [SOURCES[0], *models, netlist], CELL_DEFINES, cases, build_args=())


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m sampling_clock.logic")
    parser.add_argument("--table", type=Path, help="write the results table in reStructuredText to this file")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
        revision = source_revision() if options.table else None
        failures, cases, entries = run(folder)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"logic bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for entry in entries:
        notes = ", ".join(f"{key} {value}" for key, value in entry["notes"].items() if key != "registers")
        first_line = entry["message"].splitlines()[0] if entry["message"] else ""
        message = f" ({first_line})" if first_line else ""
        print(f"case {entry['case']:28s} {entry['result']}{message}  {notes}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime
    print(f"cpu {cpu_s:.1f} s in Icarus and cocotb")
    if options.table:
        command = f"python3 -m sampling_clock.logic --table {options.table}"
        try:
            options.table.write_text(results_table(entries, failures, cases, cpu_s, revision, command))
        except (BenchError, OSError) as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1
        print(f"table written to {options.table}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
