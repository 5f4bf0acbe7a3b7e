# Metal1 with a 45 degree end, which the check does not measure
polygon("Metal1", [(0, 0), (2, 0), (2.5, 0.5), (0, 0.5)])
