# 5.005 um line, neighbour 4.995 um away over 50.005 um
pair("TopMetal2", 5.005, 50.005, 4.995)
