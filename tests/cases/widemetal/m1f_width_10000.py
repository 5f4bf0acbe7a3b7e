# line exactly 10 um wide
pair("Metal1", 10.0, 10.005, 0.595)
