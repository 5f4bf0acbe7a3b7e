# 0.3 x 0.005 um notch in the line's facing edge, still 0.235 um from the
# neighbour there
box("Metal2", 0, 0, 0.85, 0.5)
box("Metal2", 0.85, 0, 1.15, 0.495)
box("Metal2", 1.15, 0, 2, 0.5)
box("Metal2", 0, 0.73, 2, 1.03)
