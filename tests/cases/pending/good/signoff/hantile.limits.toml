row = 1
[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
