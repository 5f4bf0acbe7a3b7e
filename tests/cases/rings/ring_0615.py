# one grid step under nmosi.d
well(0, 0, ring=0.615)
