import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


# CORNER SLACK
def test_corner_slacks_read_every_figure():
    slacks = flow.corner_slacks(case("flow_corner_slack.rpt"))
    assert slacks == {"slow": {"setup": 0.4821, "hold": 0.3170}, "fast": {"setup": 9.1536, "hold": 0.1274}}


def test_worst_setup_at_slow_and_hold_at_fast():
    worst = flow.worst_slacks(flow.corner_slacks(case("flow_corner_slack.rpt")))
    assert worst == {"setup": (0.4821, "slow"), "hold": (0.1274, "fast")}


def test_worst_setup_at_fast_and_hold_at_slow_in_the_other_order():
    worst = flow.worst_slacks(flow.corner_slacks(case("flow_corner_slack_fast_first.rpt")))
    assert worst == {"setup": (-0.2150, "fast"), "hold": (0.1907, "slow")}


@pytest.mark.parametrize("name, message", [
    ("flow_corner_slack_no_fast.rpt", "no slack for corner fast"),
    ("flow_corner_slack_no_hold.rpt", "no hold slack for corner fast"),
    ("flow_corner_slack_garbled.rpt", "line 2 not understood"),
    ("flow_corner_slack_untimed.rpt", "corner fast has no timed setup path"),
])
def test_corner_slacks_refuse_a_missing_or_garbled_report(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.corner_slacks(case(name))


def test_corner_slacks_refuse_an_empty_report():
    with pytest.raises(flow.FlowError, match="no slack for corner slow"):
        flow.corner_slacks("")


def test_corner_slacks_refuse_a_corner_twice():
    text = case("flow_corner_slack.rpt") + "corner slow\nworst slack max 1.0\nworst slack min 1.0\n"
    with pytest.raises(flow.FlowError, match="reported twice"):
        flow.corner_slacks(text)


# ROUTING
def test_route_violations_take_the_last_iteration():
    assert flow.route_violations(case("flow_route_log.txt")) == 3
    assert flow.route_violations(case("flow_route_log_clean.txt")) == 0


def test_route_violations_refuse_an_unfinished_router():
    with pytest.raises(flow.FlowError, match="did not complete"):
        flow.route_violations(case("flow_route_log_cut.txt"))


def test_route_violations_refuse_a_garbled_count():
    with pytest.raises(flow.FlowError, match="not understood"):
        flow.route_violations(case("flow_route_log_garbled.txt"))


def test_antenna_violations_after_routing():
    assert flow.antenna_violations(case("flow_route_log.txt")) == 1
    assert flow.antenna_violations(case("flow_route_log_clean.txt")) == 0
    with pytest.raises(flow.FlowError, match="no antenna"):
        flow.antenna_violations(case("flow_route_log_cut.txt"))


def test_drc_report_counts_each_violation():
    assert flow.drc_report_violations(case("flow_route_drc.rpt")) == 2
    assert flow.drc_report_violations("") == 0
    with pytest.raises(flow.FlowError, match="line 1 not understood"):
        flow.drc_report_violations("Tool stopped before writing the report\n")


def test_drc_items_count_each_marker_by_its_multiplicity():
    assert flow.drc_items(case("flow_drc.lyrdb")) == 3
    assert flow.drc_items(case("flow_drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("name, message", [
    ("flow_drc_cut.lyrdb", "not readable"),
    ("flow_drc_no_items.lyrdb", "no item list"),
])
def test_drc_items_refuse_a_cut_or_incomplete_report(name, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.drc_items(case(name))
