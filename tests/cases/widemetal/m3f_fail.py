# 10.005 um line, neighbour 0.595 um away over 10.005 um
pair("Metal3", 10.005, 10.005, 0.595)
