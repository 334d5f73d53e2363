from pathlib import Path

import pytest

from sampling_clock import power

TOP = """.subckt top VDD VSS in out
xbias VDD VSS nb bias
xvddc VDD VSS vddc vddc
xring vddc VSS nb q ring
xout VDD vddc VSS q out outbuf
xfilter ctl VSS lpf
.ends
"""


def test_meters_every_supply_pin():
    text, meters = power.metered_top(TOP)
    assert meters == [("vm_xbias_vdd", "bias", "VDD"), ("vm_xvddc_vdd", "vddc", "VDD"),
                      ("vm_xring_vddc", "ring", "vddc"), ("vm_xout_vdd", "out", "VDD"),
                      ("vm_xout_vddc", "out", "vddc")]
    lines = text.splitlines()
    assert "xvddc VDD_xvddc VSS vddc vddc" in lines
    assert "xout VDD_xout vddc_xout VSS q out outbuf" in lines
    assert "vm_xring_vddc vddc vddc_xring 0" in lines
    assert "xfilter ctl VSS lpf" in lines
    assert lines[-2:] == ["rhold VDD VSS 1e9", ".ends"]


def test_top_without_supply_pins_fails():
    with pytest.raises(power.PowerError):
        power.metered_top(".subckt top a VSS\nxfilter a VSS lpf\n.ends\n")


def currents():
    return {"vm_xbias_vdd": 1e-3, "vm_xvddc_vdd": 5e-3, "vm_xring_vddc": 3e-3, "vm_xout_vdd": 2e-3,
            "vm_xout_vddc": 1e-3}


def test_block_power():
    _, meters = power.metered_top(TOP)
    blocks, total = power.block_power(currents(), meters, 8e-3, 1.8)
    assert total == pytest.approx(14.4)
    assert blocks == pytest.approx({"bias": 1.8, "vddc": 1.8, "ring": 5.4, "out": 5.4})
    assert sum(blocks.values()) == pytest.approx(total)


def test_top_without_the_quiet_rail_fails():
    _, meters = power.metered_top(TOP.replace("xvddc", "xreg"))
    measured = {name.replace("xvddc", "xreg"): value for name, value in currents().items()}
    with pytest.raises(power.PowerError, match="quiet rail"):
        power.block_power(measured, meters, 8e-3, 1.8)


@pytest.mark.parametrize("supply", [8.1e-3, 7.9e-3, -8e-3])
def test_meters_must_balance_the_supply(supply):
    _, meters = power.metered_top(TOP)
    measured = currents()
    with pytest.raises(power.PowerError):
        power.block_power(measured, meters, supply, 1.8)


def test_loads_over_the_rail_input_fail():
    _, meters = power.metered_top(TOP)
    measured = currents()
    measured["vm_xvddc_vdd"], measured["vm_xbias_vdd"] = 3e-3, 3e-3
    with pytest.raises(power.PowerError, match="more than its input"):
        power.block_power(measured, meters, 8e-3, 1.8)


def test_missing_meter_fails():
    _, meters = power.metered_top(TOP)
    measured = currents()
    del measured["vm_xring_vddc"]
    with pytest.raises(power.PowerError, match="vm_xring_vddc"):
        power.block_power(measured, meters, 8e-3, 1.8)


def test_deck_must_have_the_top_level_and_supply_lines():
    _, meters = power.metered_top(TOP)
    with pytest.raises(power.PowerError):
        power.metered_deck("title\n.end\n", meters, "metered.spice")


CASES = Path(__file__).resolve().parent / "cases"


def test_repeated_time_rows_are_dropped():
    times, columns, dropped = power.read_run(CASES / "datasheet_power_repeat.txt", ("v(ref)", "v(fb)"))
    assert list(times) == [1e-9, 2e-9, 3e-9]
    assert list(columns["v(fb)"]) == [1.0, 1.1, 1.3]
    assert dropped == 1


@pytest.mark.parametrize("name, columns", [
    ("datasheet_power_backwards.txt", ("v(ref)",)),
    ("datasheet_power_repeat.txt", ("v(ref)", "v(xdut.vddc)")),
    ("nothing.txt", ("v(ref)",)),
    ("wrdata_garbled.txt", ("v(a)",)),
    ("wrdata_cut.txt", ("v(a)",)),
])
def test_unreadable_tables_fail(name, columns):
    with pytest.raises(power.PowerError):
        power.read_run(CASES / name, columns)
