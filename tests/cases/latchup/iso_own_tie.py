# N+ in an isolated p-well with a tie of its own, 3 um away
iso_well(0, 0, 6, 6)
nplus(2, 2, 4, 4)
tie(0.5, 0.5, 5.5, 1)
tie(-4, 0, -3, 1)
