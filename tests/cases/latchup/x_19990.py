# far edge of the N+ 19.99 um from the tie along x
tie(0, 0, 1, 1)
nplus(19.99, 0, 20.99, 1)
