# NWell ring unbroken, a 1 um gap in the nBuLay under its right bar
content(0, 0, 4, 4)
frame("NWell", 0, 0, 4, 4, 0.9)
box("nBuLay", -0.9, -0.9, 4.9, 1.5)
box("nBuLay", -0.9, 2.5, 4.9, 4.9)
box("nBuLay", -0.9, 1.5, 4, 2.5)
