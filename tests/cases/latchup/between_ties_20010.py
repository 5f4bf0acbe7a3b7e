# N+ strip between two ties, its middle 20.01 um from both
tie(-1, 0, 0, 1)
tie(40.02, 0, 41.02, 1)
nplus(0.5, 0, 39.52, 1)
