# Drawing helpers for the latch-up check cases in tests/cases/latchup/

from pathlib import Path

import klayout.db as kdb

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
}

# pSD enclosure of a tie's Activ
PSD_OVER = 0.03


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.DBox(x1, y1, x2, y2))

    def frame(self, layer, x1, y1, x2, y2, width):
        self.box(layer, x1 - width, y1 - width, x1, y2 + width)
        self.box(layer, x2, y1 - width, x2 + width, y2 + width)
        self.box(layer, x1, y1 - width, x2, y1)
        self.box(layer, x1, y2, x2, y2 + width)

    def nplus(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - PSD_OVER, y1 - PSD_OVER, x2 + PSD_OVER, y2 + PSD_OVER)

    def tie_ring(self, x1, y1, x2, y2, width):
        self.frame("Activ", x1, y1, x2, y2, width)
        self.frame("pSD", x1 + PSD_OVER, y1 + PSD_OVER, x2 - PSD_OVER, y2 - PSD_OVER, width + 2 * PSD_OVER)

    def iso_well(self, x1, y1, x2, y2, ring=1.0):
        # NWell ring around the p-well, nBuLay under both
        self.frame("NWell", x1, y1, x2, y2, ring)
        self.box("nBuLay", x1 - ring, y1 - ring, x2 + ring, y2 + ring)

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
        "nplus": top.nplus,
        "tie": top.tie,
        "tie_ring": top.tie_ring,
        "iso_well": top.iso_well,
        "child": top.child,
    }
    exec(compile(script.read_text(), str(script), "exec"), names)

    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    target = directory / f"{script.stem}.gds"
    layout.write(str(target))
    return target
