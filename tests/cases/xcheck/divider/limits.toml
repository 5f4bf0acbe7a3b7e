# The corners of signoff/hantile.limits.toml, for the divider cross-check tests

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
cap = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
cap = "bcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
cap = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
cap = "wcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27
