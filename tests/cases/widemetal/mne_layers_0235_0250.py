# the worst Mn.e pair on Metal2, the other on Metal5
pair("Metal2", 0.395, 1.5, 0.235)
pair("Metal5", 0.395, 1.5, 0.25)
