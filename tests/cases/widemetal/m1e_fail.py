# 0.305 um line, neighbour 0.215 um away over 1.005 um
pair("Metal1", 0.305, 1.005, 0.215)
