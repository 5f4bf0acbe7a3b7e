kind = "analog"

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
