# N+ in the substrate and no P+ Activ at all
nplus(0, 0, 5, 1)
