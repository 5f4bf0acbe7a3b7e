# as m2e_bump_wide_top turned, neighbour right of the line
box("Metal2", 0, 0, 0.5, 2)
box("Metal2", 0.5, 0.85, 0.52, 1.15)
box("Metal2", 0.73, 0, 1.03, 2)
