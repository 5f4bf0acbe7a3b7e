# N+ strip from 0.5 um to 25 um beside the tie
tie(0, 0, 1, 1)
nplus(1.5, 0, 26, 1)
