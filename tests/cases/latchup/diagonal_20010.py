# far corner of the N+ at (12.006, 16.008) from the tie corner, 20.01 um
tie(0, 0, 1, 1)
nplus(12.006, 16.008, 13.006, 17.008)
