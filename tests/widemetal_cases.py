# Drawing helpers for the wide-metal check cases in tests/cases/widemetal/

import drawing

# neighbours at minimum width (M1.a, Mn.a, TM2.a)
NARROW = {
    "Metal1": 0.16,
    "Metal2": 0.2,
    "Metal3": 0.2,
    "Metal4": 0.2,
    "Metal5": 0.2,
    "TopMetal2": 2.0,
}

NAMES = ("box", "polygon", "pair", "child")


class WideMetalDrawing(drawing.Drawing):
    def pair(self, layer, width, run, space, x=0.0, y=0.0, overhang=1.0):
        # wide line along x from (x, y), a narrow neighbour above it over run
        self.box(layer, x, y, x + run + 2 * overhang, y + width)
        bottom = y + width + space
        self.box(layer, x + overhang, bottom, x + overhang + run, bottom + NARROW[layer])


def build(script, directory):
    return drawing.build(script, directory, WideMetalDrawing, NAMES)
