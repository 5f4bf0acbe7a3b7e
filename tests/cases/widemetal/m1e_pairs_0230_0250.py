pair("Metal1", 0.305, 1.5, 0.23)
pair("Metal1", 0.305, 1.5, 0.25, x=5)
