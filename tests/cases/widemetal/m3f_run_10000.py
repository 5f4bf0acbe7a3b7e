# run of exactly 10 um
pair("Metal3", 10.005, 10.0, 0.595)
