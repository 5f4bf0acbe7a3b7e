# N+ running into NWell, only the 2 um outside it governed
box("NWell", 5, -2, 40, 3)
tie(0, 0, 1, 1)
nplus(3, 0, 30, 1)
