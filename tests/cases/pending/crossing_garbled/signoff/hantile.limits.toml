kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
stretch = true
