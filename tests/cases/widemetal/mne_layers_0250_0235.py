# the worst Mn.e pair on Metal5, the other on Metal2
pair("Metal2", 0.395, 1.5, 0.25)
pair("Metal5", 0.395, 1.5, 0.235)
