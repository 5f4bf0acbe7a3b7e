# NWell ring 0.9 um wide with nBuLay under the ring and the p-well
well(0, 0, ring=0.9)
