# 0.395 um line, neighbour 0.235 um away over 1.005 um
pair("Metal4", 0.395, 1.005, 0.235)
