# far edge of the N+ 20.01 um from the tie along x
tie(0, 0, 1, 1)
nplus(20.01, 0, 21.01, 1)
