# 0.3 x 0.02 um notch in the line's facing edge, 0.25 um from the
# neighbour there, which ends the run under 0.24 um
box("Metal2", 0, 0, 0.85, 0.5)
box("Metal2", 0.85, 0, 1.15, 0.48)
box("Metal2", 1.15, 0, 2, 0.5)
box("Metal2", 0, 0.73, 2, 1.03)
