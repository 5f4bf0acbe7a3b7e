# line exactly 0.39 um wide, so not wide
pair("Metal2", 0.39, 1.005, 0.235)
