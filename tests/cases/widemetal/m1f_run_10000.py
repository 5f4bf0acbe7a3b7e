# run of exactly 10 um
pair("Metal1", 10.005, 10.0, 0.595)
