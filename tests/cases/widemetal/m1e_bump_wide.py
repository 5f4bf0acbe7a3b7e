# 0.5 um Metal1 line, neighbour 0.215 um above it, a 0.25 x 0.02 um bump
# on the line's facing edge
box("Metal1", 0, 0, 2, 0.5)
box("Metal1", 0.875, 0.5, 1.125, 0.52)
box("Metal1", 0, 0.715, 2, 1.015)
