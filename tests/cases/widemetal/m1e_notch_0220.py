# U of 0.5 um wide Metal1, its notch 0.22 um wide and 2 um deep
box("Metal1", 0, 0, 1.22, 0.5)
box("Metal1", 0, 0.5, 0.5, 2.5)
box("Metal1", 0.72, 0.5, 1.22, 2.5)
