# p-well and nBuLay in a placed subcell, the NWell ring in the top cell
inner = child("ring_in_child_well", 3, 2)
inner.content(0, 0, 4, 4)
inner.box("nBuLay", -0.7, -0.7, 4.7, 4.7)
frame("NWell", 3, 2, 7, 6, 0.7)
