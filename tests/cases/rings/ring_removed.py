# NWell ring gone, nBuLay and the p-well's Activ left
content(0, 0, 4, 4)
box("nBuLay", -0.9, -0.9, 4.9, 4.9)
