# the 0.3 x 0.02 um bump on the neighbour's facing edge, neighbour below
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0, -0.53, 2, -0.23)
box("Metal2", 0.85, -0.23, 1.15, -0.21)
