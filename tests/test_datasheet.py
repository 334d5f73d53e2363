import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
SIGNOFF = CASES / "datasheet_project/signoff"
SMALL = CASES / "datasheet_run/small/report.json"
DRAWN = CASES / "datasheet_run/drawn/report.json"

spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "doc/datasheet_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)


def rows_of(text):
    """The results table as {row: [cells]}, from the first list-table of the generated text."""
    body = text.split(".. list-table::")[1]
    rows, current = [], None
    for line in body.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") or line == "     -":
            current.append(line[7:])
    header = rows[0]
    return {row[0]: dict(zip(header, row)) for row in rows[1:]}


@pytest.fixture(scope="module")
def generated():
    return tables.generate([SMALL, DRAWN], SIGNOFF, "test run of abc1234", "python3 doc/datasheet_tables.py ...")


def test_header_names_generator_and_run(generated):
    first = generated.splitlines()[:3]
    assert first[0].startswith(".. Generated")
    assert "datasheet_tables.py" in first[1]
    assert "test run of abc1234" in first[2]
    assert "``small`` ended SIGNOFF FAIL" in generated


def test_corner_columns(generated):
    row = rows_of(generated)["``a_low``"]
    assert (row["tt"], row["ss"], row["ff"]) == ("1.27", "1.22", "1.33")
    assert row["state"] == "met"
    assert row["limit"] == "at most 1.41 GHz"
    assert row["source"] == "schematic (``vco``)"


def test_failed_row_says_so(generated):
    row = rows_of(generated)["``b_fail``"]
    assert row["ss"] == "-35.2"
    assert row["state"].startswith("failed: -35.2 dBc")


def test_pending_row_keeps_printed_figures_of_passed_corners(generated):
    row = rows_of(generated)["``c_pending``"]
    assert row["state"] == "not met, pending: at ss the loop has not settled"
    assert row["tt"] == "20.5 (printed, not taken)"
    assert row["ss"] == "no value"
    assert row["ff"] == "18.5 (printed, not taken)"


def test_missing_figure(generated):
    row = rows_of(generated)["``d_missing``"]
    assert row["tt"] == "no value"
    assert (row["ss"], row["ff"]) == ("", "")
    assert row["state"].startswith("failed: 1 of 1 runs gave no value")
    assert "see build" not in row["state"]
    assert row["source"] == "model (``model``)"


def test_samples_worst(generated):
    row = rows_of(generated)["``e_samples``"]
    assert row["tt"] == "30.2 worst (tt sample 3), 4 of 4 from -21.6 to 30.2"
    assert row["limit"] == "-50 to 50 ps, 4 samples"


def test_samples_at_two_corners(generated):
    row = rows_of(generated)["``h_two_corners``"]
    assert row["tt"] == "2.4 worst (ss sample 2), 4 of 4 from 0.8 to 2.4"
    assert row["ss"] == ""


def test_stretch_and_project_rows(generated):
    rows = rows_of(generated)
    assert rows["``f_stretch`` (stretch)"]["state"] == "met (stretch)"
    assert rows["``g_project`` (project)"]["ff"] == "4"
    assert "3 of 7 rows are met" not in generated
    assert "6 of 9 rows are met" in generated


def test_drawn_report(generated):
    row = rows_of(generated)["``h_drawn``"]
    assert row["source"] == "extracted (``ilfd_core``)"
    assert (row["tt"], row["ss"], row["ff"]) == ("0.085", "0.062", "0.117")
    drawn = generated.split(".. list-table::")[2]
    assert "5178 um2" in drawn
    assert "483.5 fF" in drawn
    assert "2.883 deg (0.117 at ff against at most 3 deg)" in drawn


@pytest.mark.parametrize("values, expected", [
    ([1.0, 2.5, 0.5], 2.5),
    ([0.5, 2.5, 1.0], 2.5),
])
def test_worst_of_upper_limit_in_both_orders(values, expected):
    row = tables.Row("r", "b.f", "deg", high=3.0)
    assert tables.worst(row, [tables.Figure(str(i), v) for i, v in enumerate(values)]).value == expected


@pytest.mark.parametrize("values", [[-21.6, -0.5, 30.2], [30.2, -0.5, -21.6]])
def test_worst_of_two_sided_limit_in_both_orders(values):
    row = tables.Row("r", "b.f", "ps", low=-50.0, high=50.0)
    assert tables.worst(row, [tables.Figure(str(i), v) for i, v in enumerate(values)]).value == 30.2


@pytest.mark.parametrize("values", [[6.0, 9.0], [9.0, 6.0]])
def test_worst_tie_does_not_follow_order(values):
    row = tables.Row("r", "b.f", "code", low=1.0, high=14.0)
    assert tables.worst(row, [tables.Figure(str(i), v) for i, v in enumerate(values)]).value == 9.0


def test_worst_of_lower_limit():
    row = tables.Row("r", "b.f", "deg", low=50.0)
    assert tables.worst(row, [tables.Figure("tt", 58.8), tables.Figure("ff", 54.2)]).where == "ff"


def test_failed_corners_needs_every_failure_named():
    assert tables.failed_corners("1 of 3 runs gave no value: at ss, the command exited") == {"ss"}
    assert tables.failed_corners("2 of 3 runs gave no value: at tt, no line was printed") is None


def run_main(tmp_path, *reports):
    return tables.main([*map(str, reports), "--run", "test run", "--signoff", str(SIGNOFF),
                        "--out", str(tmp_path / "out.rst")])


def test_main_writes_file(tmp_path):
    assert run_main(tmp_path, SMALL, DRAWN) == 0
    assert (tmp_path / "out.rst").read_text().startswith(".. Generated")


def test_missing_report_fails(tmp_path):
    assert run_main(tmp_path, tmp_path / "nothing/report.json") == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_report_fails(tmp_path):
    assert run_main(tmp_path, CASES / "datasheet_garbled/report.json") == 1


def test_report_without_values_fails(tmp_path):
    copy = tmp_path / "small"
    copy.mkdir()
    shutil.copy(SMALL, copy / "report.json")
    assert run_main(tmp_path, copy / "report.json") == 1


def test_passed_row_without_figure_fails(tmp_path):
    copy = tmp_path / "small"
    shutil.copytree(SMALL.parent, copy)
    values = copy / "spec/values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("a_low")))
    with pytest.raises(tables.DatasheetError, match="a_low passed with no figure"):
        tables.generate([copy / "report.json"], SIGNOFF, "test run", "command")


def test_garbled_value_fails(tmp_path):
    copy = tmp_path / "small"
    shutil.copytree(SMALL.parent, copy)
    values = copy / "spec/values.csv"
    values.write_text(values.read_text().replace("1.22", "1.2x"))
    assert run_main(tmp_path, copy / "report.json") == 1


def test_unknown_configuration_fails(tmp_path):
    assert run_main(tmp_path, SMALL) == 0
    assert tables.main([str(SMALL), "--run", "r", "--signoff", str(tmp_path), "--out", str(tmp_path / "x.rst")]) == 1
