# run of exactly 1 um
pair("Metal1", 0.305, 1.0, 0.215)
