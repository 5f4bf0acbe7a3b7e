kind = "analog"

[[spec]]
name = "nominal_3ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
at = {vdd = 0.8, vfbb = 0.4, fin = 2.0e9}

[[spec]]
name = "duty_2ghz"
figure = "divide.duty_pct"
cell = "tspc_div2"
min = 45
max = 55
unit = "%"
stretch = true

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
unit = "mV"
stretch = true

[[spec]]
name = "edge_nominal"
figure = "edge.edge_ns"
cell = "tspc_div2"
unit = "ns"
stretch = true
