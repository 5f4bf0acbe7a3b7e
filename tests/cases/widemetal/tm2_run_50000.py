# run of exactly 50 um
pair("TopMetal2", 5.005, 50.0, 4.995)
