kind = "analog"

[[spec]]
name = "duty_2ghz"
figure = "divide.duty_pct"
cell = "tspc_div2"
min = 45
max = nan
stretch = true
