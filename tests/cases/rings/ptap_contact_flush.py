# the only contact flush with the lower edge of the ptap Activ
ptap(0.39, 0.39, 3.61, 0.69, contacts=False)
cut(1.0, 0.39)
iso(0, 0, ())
