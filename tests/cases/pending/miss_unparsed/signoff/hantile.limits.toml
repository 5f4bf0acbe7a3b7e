kind = "analog"

[[corner]]
name = "tt"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[corner]]
name = "ff_cold"

[[corner]]
name = "sf"

[[corner]]
name = "fs"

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
corners = ["tt", "ss_hot", "ss_cold"]

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
cell = "sc_lpf"
max = 1
unit = "mV"
stretch = true
corners = ["tt", "ss_hot", "ss_cold"]

[[spec]]
name = "edge_nominal"
figure = "edge.edge_ns"
cell = "tspc_div2"
unit = "ns"
stretch = true
corners = ["tt", "ss_hot", "ss_cold"]
