# two wide lines 0.215 um apart over 1.005 um, one pair
box("Metal1", 0, 0, 3, 0.305)
box("Metal1", 1, 0.52, 2.005, 0.825)
