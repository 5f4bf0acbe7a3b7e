# N+ at the centre of a P+ ring whose inner edge is 21 um away
tie_ring(-21, -21, 21, 21, 1)
nplus(-0.5, -0.5, 0.5, 0.5)
