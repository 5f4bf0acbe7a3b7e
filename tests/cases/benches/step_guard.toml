# The divide bench on the frozen schematic at ff and 125 C, for the time-step guard of
# tests/test_benches.tcl. deck is set with -D to a patched copy in the guard's fault case.
kind = "analog"
kit = "ihp-sg13g2"

[vars]
deck = "benches/divide.sp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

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

[library]
cells = ["tspc_div2"]
schematic = "tests/cases/benches/{cell}_frozen.spice"

[[bench]]
name = "divide"
deck = "$deck"
