# neighbour 0.215 um away for 0.6 um, then 0.2 um away for 0.6 um,
# neither part over 1 um alone
box("Metal1", 0, 0, 3.2, 0.305)
box("Metal1", 1, 0.52, 1.6, 0.68)
box("Metal1", 1.6, 0.505, 2.2, 0.665)
