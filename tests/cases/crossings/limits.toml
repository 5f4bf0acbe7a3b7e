# two corners and the fmin row of the low-power mode, for the crossings judge
kind = "analog"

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

[[spec]]
name = "fmin_lowpower"
figure = "fmin.fmin_mhz"
max = 20
