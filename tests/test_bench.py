import pytest

from sampling_clock import bench
from sampling_clock.bench import BenchError, cell_text

EXTRACTED = """.subckt ilfd vddc VSS vco_p vco_n vbp vbn q0 q90 q180 q270
X0 q0 vco_p vddc vddc sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends
"""


def test_extracted_block_replaces_its_schematic(tmp_path):
    netlist = tmp_path / "ilfd.spice"
    netlist.write_text(EXTRACTED)
    text = cell_text([], extracted={"ilfd": netlist})
    assert ".subckt ilfd vddc VSS" in text
    assert "behavioural/ilfd.spice" not in text
    assert "build/netlist/ilfd.spice" not in text
    assert sum(f"behavioural/{block}.spice" in text for block in bench.BLOCKS) == len(bench.BLOCKS) - 1


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(BenchError, match="signoff extract"):
        cell_text([], extracted={"ilfd": tmp_path / "none.spice"})
