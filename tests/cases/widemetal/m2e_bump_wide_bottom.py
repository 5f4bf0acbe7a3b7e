# as m2e_bump_wide_top with the neighbour below the line
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0.85, -0.02, 1.15, 0)
box("Metal2", 0, -0.53, 2, -0.23)
