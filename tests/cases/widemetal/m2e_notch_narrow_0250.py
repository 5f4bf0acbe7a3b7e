# 0.3 x 0.02 um notch in the neighbour's facing edge, 0.25 um away there
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0, 0.73, 0.85, 1.03)
box("Metal2", 0.85, 0.75, 1.15, 1.03)
box("Metal2", 1.15, 0.73, 2, 1.03)
