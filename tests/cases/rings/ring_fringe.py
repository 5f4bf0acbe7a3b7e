# nBuLay 0.23 um past a 0.62 um ring, as nmosi.b asks with the minimum
# 0.39 um space; the bare nBuLay outside the ring is no isolated well
well(0, 0, ring=0.62, fringe=0.23)
