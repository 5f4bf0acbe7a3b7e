# far corner of the N+ at (11.994, 15.992) from the tie corner, 19.99 um
# (15.992 um in x or y alone, 27.986 um in x plus y)
tie(0, 0, 1, 1)
nplus(11.994, 15.992, 12.994, 16.992)
