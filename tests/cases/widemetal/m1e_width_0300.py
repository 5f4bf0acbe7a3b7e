# line exactly 0.3 um wide, so not wide
pair("Metal1", 0.3, 1.005, 0.215)
