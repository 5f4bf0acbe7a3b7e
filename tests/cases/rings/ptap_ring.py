# ptap bars on all four sides of the p-well
iso(0, 0, ("bottom", "left", "right", "top"))
