# a contacted bar in the p-well without pSD, so N+ and no body tie
box("Activ", 0.39, 0.39, 3.61, 0.69)
cut(1.0, 0.46)
iso(0, 0, ())
