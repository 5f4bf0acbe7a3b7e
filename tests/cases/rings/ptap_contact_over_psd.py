# pSD stops one grid step short of the right edge of the only contact
box("Activ", 0.39, 0.39, 3.61, 0.69)
box("pSD", 0.36, 0.36, 1.155, 0.72)
cut(1.0, 0.46)
iso(0, 0, ())
