# bump on the line's facing edge, neighbour 0.23 um away over exactly 1 um
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0.85, 0.5, 1.15, 0.52)
box("Metal2", 0.5, 0.73, 1.5, 1.03)
