# ring intact, no ptap left in the p-well
iso(0, 0, ())
