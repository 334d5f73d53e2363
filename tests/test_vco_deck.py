import re
import shutil
from pathlib import Path

import pytest

from sampling_clock import ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def run_stand_in(tmp_path, drift_hz):
    """The vco deck's control section on a behavioural oscillator whose figures are known."""
    deck = (ROOT / "benches/vco.sp").read_text()
    circuit = (CASES / "vco_stand_in.sp").read_text().replace(".param fdrift=0", f".param fdrift={drift_hz}")
    path = tmp_path / "vco_stand_in.sp"
    path.write_text(circuit + deck[deck.index(".control"):])
    return ngspice.run(path).log


def step_us(log):
    found = re.findall(r"^lock run: vctrl step (\S+) us after vco_en", log, re.MULTILINE)
    assert len(found) == 1
    return float(found[0])


def test_a_settled_oscillator_takes_the_first_pause(tmp_path):
    log = run_stand_in(tmp_path, 0)
    assert step_us(log) == pytest.approx(0.8)
    figures = ngspice.values(log, ["lock_band", "kvco_mhz_per_v", "vctrl_cap_pf", "offset_pickup_pct",
                                   "pushing_mhz_per_v"])
    assert figures["lock_band"] == 4
    assert figures["kvco_mhz_per_v"] == pytest.approx(80, rel=1e-3)
    assert figures["vctrl_cap_pf"] == pytest.approx(2, rel=1e-3)
    assert figures["pushing_mhz_per_v"] == pytest.approx(10, rel=1e-3)
    # offset 2 picks up 1 % of the step; uncorrected, its decay after vco_en reads as 0.64 %
    assert figures["offset_pickup_pct"] == pytest.approx(1, rel=1e-3)


def test_a_drifting_oscillator_waits_for_a_later_pause(tmp_path):
    log = run_stand_in(tmp_path, 5e6)
    assert step_us(log) == pytest.approx(1.2)
    assert ngspice.value(log, "offset_pickup_pct") == pytest.approx(1, rel=1e-3)
