# Drawing helpers for the wide-metal check cases in tests/cases/widemetal/

from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# neighbours at minimum width (M1.a, Mn.a, TM2.a)
NARROW = {
    "Metal1": 0.16,
    "Metal2": 0.2,
    "Metal3": 0.2,
    "Metal4": 0.2,
    "Metal5": 0.2,
    "TopMetal2": 2.0,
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

    def pair(self, layer, width, run, space, x=0.0, y=0.0, overhang=1.0):
        # wide line along x from (x, y), a narrow neighbour above it over run
        self.box(layer, x, y, x + run + 2 * overhang, y + width)
        bottom = y + width + space
        self.box(layer, x + overhang, bottom, x + overhang + run, bottom + NARROW[layer])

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
        "polygon": top.polygon,
        "pair": top.pair,
        "child": top.child,
    }
    exec(compile(script.read_text(), str(script), "exec"), names)

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    target = directory / f"{script.stem}.gds"
    layout.write(str(target))
    return target
