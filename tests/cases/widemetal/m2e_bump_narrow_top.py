# the 0.3 x 0.02 um bump on the neighbour's facing edge, neighbour above
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0, 0.73, 2, 1.03)
box("Metal2", 0.85, 0.71, 1.15, 0.73)
