# two corners and the divider's crossed rows, for the crossings judge
kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40

[[spec]]
name = "nominal_3ghz"
figure = "divide.divides"
min = 1
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "lowpower_500mhz"
figure = "divide.divides"
min = 1
at = {vdd = 0.8, vfbb = 0.4, fin = 0.5e9, cload = 10e-15}

[[spec]]
name = "fmin_nominal"
figure = "fmin.fmin_mhz"
max = 20
unit = "MHz"
at = {vfbb = 0.0, cload = 10e-15}

[[spec]]
name = "fmin_lowpower"
figure = "fmin.fmin_mhz"
max = 20
unit = "MHz"
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15}

[[spec]]
name = "duty_3ghz"
figure = "divide.duty_pct"
min = 45
max = 55
unit = "%"
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "power_3ghz"
figure = "divide.power_uw"
max = 250
unit = "uW"
corners = ["tt"]
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "lowpower_2ghz"
figure = "divide.divides"
min = 1
stretch = true
at = {vdd = 0.8, vfbb = 0.4, fin = 2.0e9, cload = 10e-15}
