# Drawing helpers for the latch-up check cases in tests/cases/latchup/

import drawing

# pSD enclosure of a tie's Activ
PSD_OVER = 0.03

NAMES = ("box", "frame", "nplus", "tie", "tie_ring", "iso_well", "child")


class LatchupDrawing(drawing.Drawing):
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


def build(script, directory):
    return drawing.build(script, directory, LatchupDrawing, NAMES)
