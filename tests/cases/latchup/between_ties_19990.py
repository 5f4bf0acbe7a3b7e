# N+ strip between two ties, its middle 19.99 um from both
tie(-1, 0, 0, 1)
tie(39.98, 0, 40.98, 1)
nplus(0.5, 0, 39.48, 1)
