import json

import pytest

from sampling_clock import logic


def test_declared_cases_reads_only_decorated_functions(tmp_path):
    module = tmp_path / "bench.py"
    module.write_text("@case\nasync def first(dut, notes):\n    pass\n\n"
                      "async def helper(dut):\n    pass\n\n@case\nasync def second(dut, notes):\n    pass\n\n"
                      "@case(\"condition\", \"expected\")\nasync def third(dut, notes):\n    pass\n\n"
                      "@other(\"condition\")\nasync def fourth(dut, notes):\n    pass\n")
    assert logic.declared_cases(module) == ["first", "second", "third"]


def test_the_real_bench_declares_enough_cases():
    assert len(logic.declared_cases(logic.TEST_FILE)) >= 6


def entries(*results):
    return {f"case{index}": {"case": f"case{index}", "result": result, "message": ""}
            for index, result in enumerate(results)}


def test_tally_counts_failures_in_either_order():
    names = ["case0", "case1", "case2"]
    assert logic.tally(names, names, entries("pass", "fail", "pass")) == (1, 3)
    assert logic.tally(names, names, entries("fail", "pass", "fail")) == (2, 3)
    assert logic.tally(names, list(reversed(names)), entries("pass", "pass", "pass")) == (0, 3)


def test_tally_rejects_a_crash():
    names = ["case0", "case1"]
    with pytest.raises(logic.BenchError, match="crashed"):
        logic.tally(names, names, entries("pass", "crash"))


def test_tally_rejects_a_case_without_record():
    names = ["case0", "case1"]
    records = entries("pass")
    with pytest.raises(logic.BenchError, match="without a record"):
        logic.tally(names, names, records)


def test_tally_rejects_a_case_that_cocotb_did_not_run():
    with pytest.raises(logic.BenchError, match="cocotb ran"):
        logic.tally(["case0", "case1"], ["case0"], entries("pass", "pass"))


def test_missing_or_garbled_records_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.read_records(tmp_path / "none.jsonl")
    garbled = tmp_path / "cases.jsonl"
    garbled.write_text(json.dumps({"case": "a", "result": "pass"}) + "\n{not json\n")
    with pytest.raises(json.JSONDecodeError):
        logic.read_records(garbled)
    with pytest.raises(logic.BenchError):
        logic.reported_cases(tmp_path / "results.xml")


def test_a_gate_level_run_names_only_declared_cases(tmp_path):
    with pytest.raises(logic.BenchError, match="declares no case"):
        logic.run(tmp_path, cases=["cold_start_tt", "no_such_case"])


def test_a_gate_level_run_needs_its_netlist(tmp_path):
    with pytest.raises(logic.BenchError, match="6_final.v"):
        logic.run_netlist(tmp_path, tmp_path / "6_final.v")


def test_the_gate_level_cases_are_declared():
    assert set(logic.GATE_CASES) <= set(logic.declared_cases(logic.TEST_FILE))
