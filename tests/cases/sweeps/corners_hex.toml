# a corner whose supply is written in hexadecimal
[[corner]]
name = "tt"
process = "tt"
vdd = 0x1
temp = 27
