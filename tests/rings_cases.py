# Drawing helpers for the ring check cases in tests/cases/rings/

import drawing

# nmosi.c, NWell space to Iso-PWell-Activ
SPACE = 0.39

NAMES = ("box", "frame", "content", "well", "child")


class RingDrawing(drawing.Drawing):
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


def build(script, directory):
    return drawing.build(script, directory, RingDrawing, NAMES)
