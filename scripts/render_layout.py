"""Render a small PNG picture of a drawn GDS cell with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech"
                    / "klayout" / "tech" / "sg13g2.lyp")

# Text, pin, marker and implant layers only clutter a picture of the whole cell.
HIDDEN = {(63, 0), (51, 0), (52, 0), (26, 0), (111, 0), (7, 21), (14, 0), (28, 0), (40, 0)}


def render(gds, png, cell=None, width=900, height=None):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell}")
    box = top.dbbox()
    if height is None:
        height = max(100, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.cell_index())
    view.load_layer_props(str(LAYER_PROPERTIES))
    for node in view.each_layer():
        if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype in (2, 25):
            node.visible = False
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw, the top cell if not given")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    arguments = parser.parse_args(argv)
    render(arguments.gds, arguments.png, arguments.cell, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
