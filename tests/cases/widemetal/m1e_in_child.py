# the pair in a placed subcell
inner = child("m1e_in_child_pair", 2, 3)
inner.pair("Metal1", 0.305, 1.005, 0.215)
