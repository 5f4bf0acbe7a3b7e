# the only contact one grid step past the lower edge of the ptap Activ
ptap(0.39, 0.39, 3.61, 0.69, contacts=False)
cut(1.0, 0.385)
iso(0, 0, ())
