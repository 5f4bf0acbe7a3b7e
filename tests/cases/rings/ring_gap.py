# a 1 um gap in the top bar of the NWell, nBuLay still continuous
content(0, 0, 4, 4)
box("NWell", -0.9, -0.9, 0, 4.9)
box("NWell", 4, -0.9, 4.9, 4.9)
box("NWell", 0, -0.9, 4, 0)
box("NWell", 0, 4, 1.5, 4.9)
box("NWell", 2.5, 4, 4, 4.9)
box("nBuLay", -0.9, -0.9, 4.9, 4.9)
