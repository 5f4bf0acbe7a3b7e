well(0, 0, ring=0.9)
well(10, 0, ring=0.615)
