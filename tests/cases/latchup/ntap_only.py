# N+ inside NWell only, no substrate tie anywhere
box("NWell", 0, 0, 5, 5)
nplus(1, 1, 4, 2)
