# line exactly 0.39 um wide with the bump, so not wide
box("Metal2", 0, 0, 2, 0.39)
box("Metal2", 0.85, 0.39, 1.15, 0.41)
box("Metal2", 0, 0.62, 2, 0.92)
