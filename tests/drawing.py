# Drawing of the check cases in tests/cases/ into GDS

from pathlib import Path

import klayout.db as kdb

# The tests keep their own copy of the layer table, so a wrong layer number
# in a check fails its tests instead of agreeing with them.
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def polygon(self, layer, points):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DPolygon([kdb.DPoint(x, y) for x, y in points]))

    def frame(self, layer, x1, y1, x2, y2, width):
        # full corners, in the left and right bars
        self.box(layer, x1 - width, y1 - width, x1, y2 + width)
        self.box(layer, x2, y1 - width, x2 + width, y2 + width)
        self.box(layer, x1, y1 - width, x2, y1)
        self.box(layer, x1, y2, x2, y2 + width)

    def child(self, name, x, y):
        cell = self.layout.create_cell(name)
        self.cell.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(kdb.DVector(x, y))))
        return type(self)(self.layout, cell)


def build(script, directory, drawing, names):
    # a case script sees only the names its suite offers
    script = Path(script)
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = drawing(layout, layout.create_cell(script.stem))
    scope = {name: getattr(top, name) for name in names}
    exec(compile(script.read_text(), str(script), "exec"), scope)

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    target = directory / f"{script.stem}.gds"
    layout.write(str(target))
    return target
