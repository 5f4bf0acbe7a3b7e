# the N+ in a placed subcell, the tie in the top cell
tie(0, 0, 1, 1)
inner = child("in_child_nplus", 10, 0)
inner.nplus(0, 0, 1, 1)
