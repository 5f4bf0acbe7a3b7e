# run of exactly 1 um
pair("Metal2", 0.395, 1.0, 0.235)
