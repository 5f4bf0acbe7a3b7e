# ptap on the bottom, left and right only, as an isolated column draws it
iso(0, 0, ("bottom", "left", "right"))
