# 0.5 um line 2 um long, neighbour 0.23 um above it, a 0.3 x 0.02 um bump
# on the line's facing edge
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0.85, 0.5, 1.15, 0.52)
box("Metal2", 0, 0.73, 2, 1.03)
