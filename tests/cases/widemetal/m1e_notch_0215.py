# U of 0.5 um wide Metal1, its notch 0.215 um wide and 2 um deep
box("Metal1", 0, 0, 1.215, 0.5)
box("Metal1", 0, 0.5, 0.5, 2.5)
box("Metal1", 0.715, 0.5, 1.215, 2.5)
