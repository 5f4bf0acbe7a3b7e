#!/usr/bin/env python3
# A PNG of one cell's layout for the datasheet, drawn by KLayout with the kit's layer colours

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# GDS datatype of the kit's text layers
TEXT_PURPOSE = 25

# margin on each side, a share of the longer side
MARGIN = 0.04


class DrawError(Exception):
    pass


def read_cell(gds, name):
    if not gds.is_file():
        raise DrawError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise DrawError(f"{gds}: unreadable ({str(error).splitlines()[0]})")
    cell = layout.cell(name)
    if cell is None:
        raise DrawError(f"{gds}: no cell {name}")
    return layout, cell


# Shapes of every layer and level below the cell. Texts are left out, because a cell that
# holds only labels has nothing to draw.
def extent(layout, cell):
    box = db.Box()
    for index in layout.layer_indexes():
        box += db.Region(cell.begin_shapes_rec(index)).bbox()
    return box


def layer_properties():
    if not os.environ.get("PDK_ROOT"):
        raise DrawError("PDK_ROOT is not set, so the kit's layer properties cannot be read")
    path = Path(os.environ["PDK_ROOT"]) / LAYER_PROPERTIES
    if not path.is_file():
        raise DrawError(f"{path}: no such file")
    return path


def framed(box, dbu):
    pad = MARGIN * max(box.width(), box.height())
    return box.enlarged(pad, pad).to_dtype(dbu)


def draw(gds, name, out, width, background):
    layer_file = layer_properties()
    layout, cell = read_cell(gds, name)
    box = extent(layout, cell)
    if box.empty():
        raise DrawError(f"{gds}: cell {name} is empty")
    if not out.parent.is_dir():
        raise DrawError(f"{out.parent}: no such folder")

    view = lay.LayoutView()
    view.set_config("background-color", background)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")

    index = view.load_layout(str(gds), False)
    view.cellview(index).cell_name = name
    view.load_layer_props(str(layer_file), index, True)
    view.max_hier()

    # every layer the GDS holds but its text layers, including some the kit hides (PolyRes)
    drawn = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())}
    entry = view.begin_layers()
    while not entry.at_end():
        properties = entry.current()
        key = (properties.source_layer, properties.source_datatype)
        properties.visible = key in drawn and properties.source_datatype != TEXT_PURPOSE
        view.set_layer_properties(entry, properties)
        entry.next()

    target = framed(box, layout.dbu)
    height = max(1, round(width * target.height() / target.width()))

    # One sample a pixel keeps the kit's stipples crisp and the file near 100 KB. Oversampling
    # blends them into hundreds of colours and roughly doubles the size.
    pixels = view.get_pixels_with_options(width, height, 0, 1, 0, target)
    pixels.write_png(str(out))
    return width, height


def main(arguments):
    parser = argparse.ArgumentParser(description="Draws one cell of a GDS to a PNG with the kit's layer colours.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("cell")
    parser.add_argument("out", type=Path)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--dark", action="store_true", help="black background instead of white")
    options = parser.parse_args(arguments)
    if options.width < 16:
        parser.error("--width must be at least 16 px")

    try:
        width, height = draw(options.gds, options.cell, options.out, options.width,
                             "#000000" if options.dark else "#ffffff")
    except DrawError as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    size = options.out.stat().st_size
    print(f"layout_png: {options.cell} from {options.gds} to {options.out} ({width} x {height} px, {size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
