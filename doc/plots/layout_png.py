"""Generates doc/plots/ilfd_layout.png from the GDS of the drawn ILFD.

Run with $PYTHON_EXE (it has the klayout module) after `signoff extract signoff/ilfd.toml ilfd`,
which writes build/extracted/ilfd.gds.
"""
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[2]
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (89, 44): "capm",
    (71, 20): "met4",
    (72, 20): "met5",
}


def render(gds, png, width, height):
    if not gds.exists():
        raise SystemExit(f"layout_png: {gds} is missing; run signoff extract signoff/ilfd.toml ilfd first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if properties.exists():
        view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        raise SystemExit(f"layout_png: {gds} holds no drawn cell")

    # only the layers that show the floorplan
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        view.set_layer_properties(node, props)
        node.next()

    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(2.0, 2.0))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    print(f"layout_png: wrote {png} ({png.stat().st_size // 1024} kB) from {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=ROOT / "build/extracted/ilfd.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/ilfd_layout.png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=820)
    args = parser.parse_args(argv)
    render(args.gds, args.out, args.width, args.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
