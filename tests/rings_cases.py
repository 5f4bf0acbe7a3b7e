# Drawing helpers for the ring check cases in tests/cases/rings/

from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Activ": (1, 0),
    "pSD": (14, 0),
}

# nmosi.c, NWell space to Iso-PWell-Activ
SPACE = 0.39


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def frame(self, layer, x1, y1, x2, y2, width):
        # full corners, in the left and right bars
        self.box(layer, x1 - width, y1 - width, x1, y2 + width)
        self.box(layer, x2, y1 - width, x2 + width, y2 + width)
        self.box(layer, x1, y1 - width, x2, y1)
        self.box(layer, x1, y2, x2, y2 + width)

    def content(self, x1, y1, x2, y2):
        # ptap along the bottom, NMOS active above it
        self.box("Activ", x1 + SPACE, y1 + SPACE, x2 - SPACE, y1 + SPACE + 0.3)
        self.box("pSD", x1 + SPACE - 0.03, y1 + SPACE - 0.03, x2 - SPACE + 0.03, y1 + SPACE + 0.33)
        self.box("Activ", x1 + SPACE, y1 + SPACE + 0.8, x2 - SPACE, y2 - SPACE)

    def well(self, x, y, ring, size=4.0, fringe=0.0):
        # p-well from (x, y), size square, then the ring and the nBuLay under both
        self.content(x, y, x + size, y + size)
        self.frame("NWell", x, y, x + size, y + size, ring)
        outer = ring + fringe
        self.box("nBuLay", x - outer, y - outer, x + size + outer, y + size + outer)

    def child(self, name, x, y):
        cell = self.layout.create_cell(name)
        self.cell.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))
        return Drawing(self.layout, cell)


def build(script, directory):
    script = Path(script)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = Drawing(layout, layout.create_cell(script.stem))
    names = {
        "box": top.box,
        "frame": top.frame,
        "content": top.content,
        "well": top.well,
        "child": top.child,
    }
    exec(compile(script.read_text(), str(script), "exec"), names)

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    target = directory / f"{script.stem}.gds"
    layout.write(str(target))
    return target
