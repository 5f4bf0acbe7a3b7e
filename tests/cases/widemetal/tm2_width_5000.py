# line exactly 5 um wide
pair("TopMetal2", 5.0, 50.005, 4.995)
