# two rings, the second p-well without ptap
iso(0, 0, ("bottom", "left", "right", "top"))
iso(10, 0, ())
