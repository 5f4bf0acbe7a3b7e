# two rings, the first p-well without ptap
iso(0, 0, ())
iso(10, 0, ("bottom", "left", "right", "top"))
