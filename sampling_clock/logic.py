import ast
import json
import os
import resource
import shutil
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "tests" / "logic" / "pll_ctrl_tb.sv", ROOT / "rtl" / "pll_ctrl.sv"]
TEST_MODULE = "tests.logic.bench"
TEST_FILE = ROOT / "tests" / "logic" / "bench.py"
TOP = "pll_ctrl_tb"
SEED = 1


class BenchError(Exception):
    pass


def declared_cases(path):
    """Names of the functions in the test module decorated with @case."""
    tree = ast.parse(Path(path).read_text())
    return [node.name for node in tree.body if isinstance(node, ast.AsyncFunctionDef)
            and any(isinstance(item, ast.Name) and item.id == "case" for item in node.decorator_list)]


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


def run(folder):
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
    runner.build(sources=SOURCES, hdl_toplevel=TOP, build_dir=folder / "sim_build", timescale=("1ps", "1ps"),
                 build_args=["-Wall"], always=True, log_file=folder / "build.log")
    python_path = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build", test_dir=folder,
                results_xml=str(results), seed=SEED, log_file=folder / "sim.log",
                extra_env={"LOGIC_RESULTS": str(records), "PYTHONPATH": python_path, "PYTHONDONTWRITEBYTECODE": "1"})

    declared = declared_cases(TEST_FILE)
    entries = read_records(records)
    failures, cases = tally(declared, reported_cases(results), entries)
    return failures, cases, [entries[name] for name in declared]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    try:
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
    print(f"cpu {usage.ru_utime + usage.ru_stime:.1f} s in Icarus and cocotb")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
