# bump on the line's facing edge, neighbour 0.24 um away
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0.85, 0.5, 1.15, 0.52)
box("Metal2", 0, 0.74, 2, 1.04)
