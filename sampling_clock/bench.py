import os
from pathlib import Path

from sampling_clock import fingers, ngspice

ROOT = ngspice.ROOT
BLOCKS = ("bias", "vddc", "pfd", "cp", "lpf", "vco", "ilfd", "ilfd_dac", "tapbuf", "tspc_div2", "outbuf")
STEP = 1 / (50 * 1.44e9)   # the transistor loop's step, which the block runs share so that both see the same tank

# Preset band of each corner: the band of the vco bench's tuning table whose frequency at 0.9 V is nearest 1.44 GHz,
# as the band search picks it with vctrl at the pump's preset. Trim 8 sits inside the ring's lock range at every
# corner, and vctrl starts at the pump's preset.
PRESETS = {
    "tt": {"band": 2, "trim": 8},
    "ss": {"band": 1, "trim": 8},
    "ff": {"band": 4, "trim": 8},
}


class BenchError(Exception):
    pass


def cell_text(transistors, netlist=None, extracted=None):
    """The leaf cells: the sign-off netlist with its drawn fingers merged, or xschem netlists and behavioural stand-ins,
    with any block of `extracted` (block to netlist) taken from its extraction, fingers merged."""
    if netlist is not None:
        return fingers.merge(Path(netlist).read_text())
    extracted = extracted or {}
    lines = []
    if set(BLOCKS) - set(transistors) - set(extracted):
        lines.append(f".include {ROOT}/spice/behavioural/digital.spice")
    for block in BLOCKS:
        if block in extracted:
            path = Path(extracted[block])
            if not path.exists():
                raise BenchError(f"{path} is missing: run make layout, then signoff extract signoff/ilfd.toml {block}")
            lines.append(fingers.merge(path.read_text()).rstrip())
            continue
        if block in transistors:
            path = ROOT / "build/netlist" / f"{block}.spice"
            if not path.exists():
                raise BenchError(f"{path} is missing: run make netlists")
        else:
            path = ROOT / "spice/behavioural" / f"{block}.spice"
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def signoff():
    """Header, leaf cells, supply, corner and run folder that sign-off hands a command bench, or None outside it."""
    if "SIGNOFF_NETLIST" not in os.environ:
        return None
    return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), cell_text(BLOCKS, os.environ["SIGNOFF_NETLIST"]),
            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"], Path(os.environ["SIGNOFF_DIR"]))


def setting(corner, out):
    """Header, leaf cells and run folder: sign-off's when it runs the bench, otherwise a stand-alone corner."""
    given = signoff()
    if given is not None:
        header, cells, _, _, folder = given
        return header, cells, folder
    process, vdd, temp = ngspice.CORNERS[corner]
    folder = Path(out)
    ngspice.standalone_init(folder)
    return ngspice.standalone_header(process, vdd, temp), cell_text(BLOCKS), folder
