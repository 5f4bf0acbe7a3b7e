# narrow branch leaving the line between two neighbours 0.23 um away,
# each 0.69 um long, so no run over 1 um
box("Metal2", 0, 0, 2, 0.5)
box("Metal2", 0.9, 0.5, 1.1, 1.0)
box("Metal2", 0, 0.73, 0.69, 1.03)
box("Metal2", 1.31, 0.73, 2, 1.03)
