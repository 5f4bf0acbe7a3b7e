# a corner whose temperature is no number
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = inf
