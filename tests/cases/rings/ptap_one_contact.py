# one contact in the p-well's only ptap bar
ptap(0.39, 0.39, 3.61, 0.69, contacts=False)
cut(1.0, 0.46)
iso(0, 0, ())
