# a single contact in a square ptap, a tie but no strip on any side
ptap(1.85, 0.39, 2.15, 0.69)
iso(0, 0, ())
