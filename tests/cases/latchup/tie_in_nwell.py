# P+ Activ inside NWell is no substrate tie
box("NWell", -2, -2, 3, 3)
tie(0, 0, 1, 1)
nplus(5, 0, 6, 1)
