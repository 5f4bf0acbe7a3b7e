# a good ring in a cell that cases.cells leaves out
well(0, 0, ring=0.9)
