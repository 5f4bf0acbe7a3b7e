kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "droop_mv"
cell = "sc_lpf"
max = 1
stretch = true
