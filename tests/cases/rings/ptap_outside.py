# no ptap in the p-well, a contacted ptap on the substrate outside the ring
iso(0, 0, ())
ptap(-2.0, 0.0, -1.7, 4.0)
