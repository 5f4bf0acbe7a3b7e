# as m2e_bump_wide_top turned, neighbour left of the line
box("Metal2", 0, 0, 0.5, 2)
box("Metal2", -0.02, 0.85, 0, 1.15)
box("Metal2", -0.53, 0, -0.23, 2)
