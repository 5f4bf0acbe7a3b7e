# N+ in an isolated p-well, the only tie 2 um outside its ring
iso_well(0, 0, 6, 6)
nplus(2, 2, 4, 4)
tie(-4, 0, -3, 1)
