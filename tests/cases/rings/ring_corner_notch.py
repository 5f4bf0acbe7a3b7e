# ring 0.9 um wide with its outer lower left corner cut back to 0.4 um
# from the p-well corner, in NWell and nBuLay alike
content(0, 0, 4, 4)
for layer in ("NWell", "nBuLay"):
    box(layer, -0.9, -0.4, 0, 4.9)
    box(layer, -0.4, -0.9, 4.9, 0)
    box(layer, 4, 0, 4.9, 4.9)
    box(layer, 0, 4, 4, 4.9)
box("nBuLay", 0, 0, 4, 4)
