# NWell ring left, no nBuLay, so the p-well is substrate
content(0, 0, 4, 4)
frame("NWell", 0, 0, 4, 4, 0.9)
