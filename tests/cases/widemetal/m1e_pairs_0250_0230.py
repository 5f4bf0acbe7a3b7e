pair("Metal1", 0.305, 1.5, 0.25)
pair("Metal1", 0.305, 1.5, 0.23, x=5)
