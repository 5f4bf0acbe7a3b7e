# ptap_ring with its top, left and right bars deleted
iso(0, 0, ("bottom",))
