pair("TopMetal2", 5.005, 50.005, 5.0)
