# Drawing helpers for the ring check cases in tests/cases/rings/

import drawing

# nmosi.c, NWell space to Iso-PWell-Activ
SPACE = 0.39

# Cnt.a, Cnt.b and Cnt.c
CUT = 0.16
CUT_SPACE = 0.18
CUT_ENCLOSURE = 0.07

# a tap that holds one row of contacts, and its space to the NMOS
TAP = CUT + 2 * CUT_ENCLOSURE
CLEARANCE = 0.25

NAMES = ("box", "frame", "content", "well", "child", "cut", "ptap", "iso")


class RingDrawing(drawing.Drawing):
    def cut(self, x, y):
        self.box("Cont", x, y, x + CUT, y + CUT)

    def ptap(self, x1, y1, x2, y2, contacts=True):
        # Activ in pSD, contacts in one row along the longer side
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        if not contacts:
            return
        horizontal = x2 - x1 >= y2 - y1
        start, end = (x1, x2) if horizontal else (y1, y2)
        position = start + CUT_ENCLOSURE
        while position + CUT + CUT_ENCLOSURE <= end + 1e-9:
            if horizontal:
                self.cut(position, y1 + CUT_ENCLOSURE)
            else:
                self.cut(x1 + CUT_ENCLOSURE, position)
            position += CUT + CUT_SPACE

    def content(self, x1, y1, x2, y2):
        # ptap along the bottom with one contact, NMOS active above it
        self.box("Activ", x1 + SPACE, y1 + SPACE, x2 - SPACE, y1 + SPACE + 0.3)
        self.box("pSD", x1 + SPACE - 0.03, y1 + SPACE - 0.03, x2 - SPACE + 0.03, y1 + SPACE + 0.33)
        self.cut(x1 + SPACE + CUT_ENCLOSURE, y1 + SPACE + CUT_ENCLOSURE)
        self.box("Activ", x1 + SPACE, y1 + SPACE + 0.8, x2 - SPACE, y2 - SPACE)

    def well(self, x, y, ring, size=4.0, fringe=0.0):
        # p-well from (x, y), size square, then the ring and the nBuLay under both
        self.content(x, y, x + size, y + size)
        self.frame("NWell", x, y, x + size, y + size, ring)
        outer = ring + fringe
        self.box("nBuLay", x - outer, y - outer, x + size + outer, y + size + outer)

    def iso(self, x, y, sides, size=4.0, ring=0.9):
        # p-well from (x, y) with ptap bars on the given sides, as
        # hantile::iso_well draws them, and the NMOS active in the middle
        x1, y1, x2, y2 = x + SPACE, y + SPACE, x + size - SPACE, y + size - SPACE
        top = y2 if "top" in sides else y2 - TAP
        if "bottom" in sides:
            self.ptap(x1, y1, x2, y1 + TAP)
        if "top" in sides:
            self.ptap(x1, y2 - TAP, x2, y2)
        if "left" in sides:
            self.ptap(x1, y1, x1 + TAP, top)
        if "right" in sides:
            self.ptap(x2 - TAP, y1, x2, top)
        inner = TAP + CLEARANCE
        self.box("Activ", x1 + inner, y1 + inner, x2 - inner, y2 - inner)

        self.frame("NWell", x, y, x + size, y + size, ring)
        self.box("nBuLay", x - ring, y - ring, x + size + ring, y + size + ring)


def build(script, directory):
    return drawing.build(script, directory, RingDrawing, NAMES)
