# line exactly 10 um wide
pair("Metal3", 10.0, 10.005, 0.595)
