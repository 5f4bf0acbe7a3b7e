# a ptap bar with no contact, and no Cont layer in the file
ptap(0.39, 0.39, 3.61, 0.69, contacts=False)
box("Activ", 0.94, 0.94, 3.06, 3.06)
frame("NWell", 0, 0, 4, 4, 0.9)
box("nBuLay", -0.9, -0.9, 4.9, 4.9)
