# one grid step over nmosi.d
well(0, 0, ring=0.625)
