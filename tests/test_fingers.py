import re
from pathlib import Path

import pytest

from sampling_clock import fingers

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def field(line, name):
    return float(re.search(rf" {name}=(\S+)", line).group(1))


def test_parallel_fingers_become_one_device_with_the_diffusion_of_each_net():
    merged = devices(fingers.merge(CASE.read_text()))
    first = merged["X0"]
    assert first.split()[1:5] == ["d", "g", "s", "b"]
    assert field(first, "nf") == 3
    assert field(first, "w") == pytest.approx(6)
    assert field(first, "ad") == pytest.approx(0.3 + 0.3 + 0.3)
    assert field(first, "as") == pytest.approx(0.5 + 0.5 + 0.7)
    assert field(first, "pd") == pytest.approx(2.6 * 3)
    assert field(first, "ps") == pytest.approx(3.4 + 3.4 + 4.2)
    assert "X1" not in merged and "X2" not in merged


def test_other_gate_type_or_width_stays_apart():
    merged = devices(fingers.merge(CASE.read_text()))
    assert set(merged) == {"X0", "X3", "X4", "X5", "XM1"}
    for name in ("X3", "X4", "X5"):
        assert field(merged[name], "nf") == 1
    assert merged["XM1"] == "XM1 a b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4.5 nf=2 mult=1 m=1"


def test_other_lines_are_kept():
    text = fingers.merge(CASE.read_text())
    assert "C0 d s 1.5e-15" in text
    assert text.count(".subckt") == 2 and text.count(".ends") == 2


def test_garbled_netlists_fail():
    with pytest.raises(fingers.FingerError):
        fingers.merge(".subckt a x\nX0 x x x x sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=3.4 w=two l=0.15\n.ends\n")
    with pytest.raises(fingers.FingerError):
        fingers.merge(".subckt a x\nR1 x 0 1k\n")
    with pytest.raises(fingers.FingerError):
        fingers.merge(".ends\n")
