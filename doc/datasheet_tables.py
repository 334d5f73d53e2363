"""Writes the datasheet's results tables as reStructuredText from sign-off reports."""
import argparse
import csv
import json
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
LOGS = ("command.log", "run.log", "post.log")
SOURCES = {"layout": "extracted", "configured": "RTL"}
BENCH_SOURCES = {"model": "model", "flow": "routed logic"}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    corners: tuple = CORNERS
    samples: int = 0
    sampled_corners: int = 1    # samples are drawn at the typical corner unless the row names its corners
    stretch: bool = False
    project: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]


@dataclass
class Figure:
    where: str
    value: float
    netlist: str = ""
    judged: bool = True


@dataclass
class Result:
    row: Row
    state: str
    figures: dict = field(default_factory=dict)    # corner -> Figure, or "worst" for samples
    source: str = ""
    samples: list = field(default_factory=list)


# INPUTS

def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not readable as TOML ({error})") from None


def spec_rows(entries, project):
    rows = []
    for entry in entries:
        try:
            rows.append(Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                            low=entry.get("min"), high=entry.get("max"),
                            corners=tuple(entry.get("corners", CORNERS)), samples=int(entry.get("samples", 0)),
                            sampled_corners=len(entry["corners"]) if "corners" in entry else 1,
                            stretch=bool(entry.get("stretch", False)), project=project))
        except KeyError as missing:
            raise DatasheetError(f"a [[spec]] row has no {missing}") from None
        if rows[-1].low is None and rows[-1].high is None:
            raise DatasheetError(f"row {rows[-1].name} has no limit")
    return rows


def configuration(signoff, name):
    """Rows, kind and drawn cells of a configuration: its locked limits first, then its own rows."""
    path = Path(signoff) / f"{name}.toml"
    config = read_toml(path)
    includes = config.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    if not includes:
        raise DatasheetError(f"{path} includes no limits file")
    rows, kind = [], None
    for include in includes:
        limits = read_toml(Path(signoff).parent / include if not Path(include).is_absolute() else include)
        kind = limits.get("kind", kind)
        rows += spec_rows(limits.get("spec", []), project=False)
    rows += spec_rows(config.get("spec", []), project=True)
    if kind is None:
        raise DatasheetError(f"{path}: no kind in its limits")
    return rows, kind


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: not readable as JSON ({error})") from None
    try:
        name, verdict = report["name"], report["verdict"]
        items = report["checks"]["spec"]["items"]
        for item in items:
            item["name"], item["status"], item["text"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: no spec items with name, status and text ({error})") from None
    if not isinstance(name, str) or not isinstance(verdict, str):
        raise DatasheetError(f"{path}: name and verdict are not text")
    return report


def read_values(path):
    """Each row's figures as sign-off took them, from the spec/values.csv beside a report."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no row, where and value columns")
            for line, entry in enumerate(reader, 2):
                try:
                    value = float(entry["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}:{line}: '{entry['value']}' is not a number") from None
                values.setdefault(entry["row"], []).append(Figure(entry["where"], value, entry.get("netlist") or ""))
    except FileNotFoundError:
        raise DatasheetError(f"{path}: file not found; sign-off writes it beside report.json") from None
    return values


def printed(folder, name):
    """The last `name = number` that a bench's run folder printed, or None."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = None
    for log in LOGS:
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = pattern.match(line)
            if match:
                try:
                    found = float(match.group(1))
                except ValueError:
                    pass
    return found


# JUDGEMENT

def margin(row, value):
    """Distance inside the nearer limit; negative outside."""
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    return min(distances)


def worst(row, figures):
    """The figure nearest a limit, the higher value on a tie, so the order of the samples does not matter."""
    if not figures:
        raise DatasheetError(f"row {row.name}: no figures to pick a worst from")
    return min(figures, key=lambda figure: (margin(row, figure.value), -figure.value))


def failed_corners(text):
    """Corners that a failed item names as giving no value ("at ss, the command ..."), or None when the item
    counts more failed runs than it names."""
    named = set(re.findall(r"\bat (tt|ss|ff)(?: sample \d+)?,", text))
    counted = re.search(r"\b(\d+) of \d+ runs gave no value", text)
    if counted is None or int(counted.group(1)) != len(named):
        return None
    return named


def source_of(row, kind, netlists, report_folder):
    bench = row.bench
    if bench in BENCH_SOURCES:
        base = BENCH_SOURCES[bench]
    elif "layout" in netlists or (kind == "analog" and not netlists):
        base = "extracted"
    elif netlists & set(SOURCES):
        base = SOURCES[sorted(netlists & set(SOURCES))[0]]
    else:
        base = "schematic"
    cells = sorted((report_folder / "spec" / bench).glob("*/cells.spice"))
    if base in ("schematic", "model") and cells and "extracted by Magic" in cells[0].read_text(errors="replace"):
        base += ", ILFD extracted"
    return f"{base} (``{bench}``)"


def stretch_item(row, notes):
    """A stretch row gates nothing, so sign-off reports it as a note of the spec check, not as an item."""
    for note in notes:
        if note.startswith(f"stretch row {row.name}, "):
            text = note[len(f"stretch row {row.name}, "):]
            return {"name": row.name, "status": "pass" if text.startswith("met") else "fail", "text": text}
    return None


def judge(row, item, values, kind, report_folder):
    status = item["status"] if item else None
    figures = values.get(row.name, [])
    if status == "pass" and not figures:
        raise DatasheetError(f"row {row.name} passed with no figure in values.csv")

    result = Result(row=row, state="")
    if row.samples:
        result.samples = figures
        if figures:
            result.figures["worst"] = worst(row, figures)
    else:
        for figure in figures:
            result.figures[figure.where] = figure
        if status in ("fail", "error") and not figures:
            refused = failed_corners(item["text"])
            for corner in row.corners if refused is not None else ():
                value = printed(report_folder / "spec" / row.bench / corner, row.figure.split(".", 1)[1])
                if corner not in refused and value is not None:
                    result.figures[corner] = Figure(corner, value, judged=False)
    result.source = source_of(row, kind, {figure.netlist for figure in figures}, report_folder)

    if item is None:
        result.state = "failed: the run did not judge this row"
    elif status == "pass":
        result.state = "met (stretch)" if row.stretch else "met"
    elif status in ("fail", "error"):
        reason = item["text"].split("; see ")[0]
        if row.stretch:
            result.state = f"stretch goal not met: {reason}"
        elif item.get("pending"):
            result.state = f"not met, pending: {item['pending']}"
        else:
            result.state = f"failed: {reason}"
    else:
        raise DatasheetError(f"row {row.name}: unknown status '{status}'")
    return result


# OUTPUT

def number(value):
    text = f"{value:.4g}"
    if "e" in text:
        text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text


def limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        text = f"{number(row.low)} to {number(row.high)}{unit}"
    elif row.high is not None:
        text = f"at most {number(row.high)}{unit}"
    else:
        text = f"at least {number(row.low)}{unit}"
    return text + (f", {row.samples} samples" if row.samples else "")


def cell(result, corner):
    row = result.row
    if row.samples:
        if corner != row.corners[0]:
            return ""
        if "worst" not in result.figures:
            return "no value"
        chosen = result.figures["worst"]
        low = min(figure.value for figure in result.samples)
        high = max(figure.value for figure in result.samples)
        expected = row.samples * row.sampled_corners
        return (f"{number(chosen.value)} worst ({chosen.where}), {len(result.samples)} of {expected} "
                f"from {number(low)} to {number(high)}")
    if corner not in row.corners:
        return ""
    figure = result.figures.get(corner)
    if figure is None:
        return "no value"
    return number(figure.value) + ("" if figure.judged else " (printed, not taken)")


def label(row):
    notes = [note for note, flag in (("stretch", row.stretch), ("project", row.project)) if flag]
    return f"``{row.name}``" + (f" ({', '.join(notes)})" if notes else "")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for entries in [header, *rows]:
        for index, entry in enumerate(entries):
            lines.append(f"   {'*' if index == 0 else ' '} - {entry}".rstrip())
    return lines


def results_table(results):
    rows = []
    for result in results:
        rows.append([label(result.row), limit(result.row), *(cell(result, corner) for corner in CORNERS),
                     result.source, result.state])
    return list_table(["row", "limit", "tt", "ss", "ff", "source", "state"], rows, (14, 12, 12, 9, 9, 14, 30))


def drawn_table(reports, results):
    """Area, wiring and the margins of the outputs as drawn, from the reports' figures."""
    rows = []
    for report in reports:
        figures = report["figures"]
        for key, value in sorted(figures.items()):
            if key.endswith(".area_um2"):
                rows.append([f"area of ``{key.split('.')[0]}``", f"{number(value)} um2", f"``{report['name']}`` LVS"])
            elif key.endswith(".wiring_fF"):
                rows.append([f"extracted wiring of ``{key.split('.')[0]}``", f"{number(value)} fF",
                             f"``{report['name']}`` extraction"])
        for check in ("drc", "lvs"):
            for item in report["checks"].get(check, {}).get("items", []):
                rows.append([f"{check.upper()} of ``{item['name']}``", item["text"], f"``{report['name']}``"])
    for result in results:
        row = result.row
        if not re.search(r"\.(quad|duty)_error", row.figure):
            continue
        chosen = result.figures.get("worst") or (worst(row, list(result.figures.values())) if result.figures else None)
        if chosen is None:
            rows.append([f"margin of ``{row.name}``", "no value", result.source])
            continue
        rows.append([f"margin of ``{row.name}``",
                     f"{number(margin(row, chosen.value))} {row.unit} ({number(chosen.value)} at {chosen.where} "
                     f"against {limit(row)})", result.source])
    return list_table(["figure", "value", "from"], rows, (20, 40, 20))


def generate(report_paths, signoff, run, command):
    reports, results = [], []
    for path in report_paths:
        report = read_report(path)
        folder = Path(path).parent
        rows, kind = configuration(signoff, report["name"])
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        notes = report["checks"]["spec"].get("notes", [])
        values = read_values(folder / "spec" / "values.csv")
        reports.append(report)
        for row in rows:
            item = items.get(row.name) or (stretch_item(row, notes) if row.stretch else None)
            results.append(judge(row, item, values, kind, folder))

    verdicts = ", ".join(f"``{report['name']}`` ended SIGNOFF {report['verdict']}" for report in reports)
    unmet = [result for result in results if not result.state.startswith("met")]
    lines = [
        ".. Generated file, do not edit.",
        f".. Made by: {command}",
        f".. From the {run}.",
        "",
        f"Every figure in these tables comes from the {run} ({verdicts}).",
        f"{len(results) - len(unmet)} of {len(results)} rows are met."
        + (f" Not met: {', '.join(label(result.row) for result in unmet)}." if unmet else ""),
        "A blank cell is a corner at which the specification does not judge the row. A figure marked"
        " \"printed, not taken\" is one the bench printed at a corner whose run passed, in a row that"
        " took no value because another corner failed.",
        "",
        *results_table(results),
        "",
        "The drawn ILFD, from the same run:",
        "",
        *drawn_table(reports, results),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reports", nargs="+", type=Path, help="report.json of each sign-off configuration")
    parser.add_argument("--run", required=True, help='the run the reports come from, e.g. "clean-clone sign-off of eabfa78"')
    parser.add_argument("--signoff", type=Path, default=ROOT / "signoff", help="folder of the configurations")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/datasheet_results.rst")
    arguments = parser.parse_args(argv)
    command = "python3 doc/datasheet_tables.py " + " ".join(shlex.quote(str(word)) for word in (argv or sys.argv[1:]))
    try:
        text = generate(arguments.reports, arguments.signoff, arguments.run, command)
    except DatasheetError as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    print(f"datasheet_tables: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
