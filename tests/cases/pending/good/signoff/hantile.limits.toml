kind = "analog"

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
stretch = true

[[spec]]
name = "delete_iso_ring"
figure = "divide.divides"
cell = "tspc_div2"
min = 1

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true

[[spec]]
name = "lowpower_2ghz_mc"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
samples = 20
