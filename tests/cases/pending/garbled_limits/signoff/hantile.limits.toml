kind = "analog"

[[spec]]
name = "lpf_droop"
figure = lpf_hold.droop_mv
stretch = true
