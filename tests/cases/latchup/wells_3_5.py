# two isolated p-wells, each with its own tie
iso_well(0, 0, 6, 6)
tie(0.5, 0.5, 5.5, 1)
nplus(2, 2, 4, 4)
iso_well(10, 0, 16, 8)
tie(10.5, 0.5, 15.5, 1)
nplus(12, 5, 14, 6)
