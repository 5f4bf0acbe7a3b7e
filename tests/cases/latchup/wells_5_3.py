# two isolated p-wells, each with its own tie
iso_well(0, 0, 6, 8)
tie(0.5, 0.5, 5.5, 1)
nplus(2, 5, 4, 6)
iso_well(10, 0, 16, 6)
tie(10.5, 0.5, 15.5, 1)
nplus(12, 2, 14, 4)
