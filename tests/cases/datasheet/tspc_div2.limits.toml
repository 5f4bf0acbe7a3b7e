# Corners and tspc_div2 rows of the locked limits file, for the datasheet tests

kind = "analog"
kit = "ihp-sg13g2"

# Process corners from cornerMOSlv.lib at -40, 27 and 125 C.
# Nominal mode supply. Low-power rows set their own supply with at.
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.2
temp = 125
cap = "wcs"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
cap = "bcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
cap = "bcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.2
temp = -40
cap = "wcs"

[[corner]]
name = "sf"
process = "sf"
vdd = 1.2
temp = 27

[[corner]]
name = "fs"
process = "fs"
vdd = 1.2
temp = 27

# TSPC divide-by-2, binding after extraction at every corner.
# vfbb is the forward body bias: NMOS body at vfbb, PMOS body at vdd - vfbb.
# Nominal mode has vfbb = 0, so the bodies sit on the rails.
[[spec]]
name = "nominal_3ghz"
about = "nominal mode divides a 3 GHz input"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "lowpower_500mhz"
about = "low-power mode (0.8 V, 0.4 V forward body bias) divides a 0.5 GHz input"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
at = {vdd = 0.8, vfbb = 0.4, fin = 0.5e9, cload = 10e-15}

[[spec]]
name = "fmin_nominal"
about = "lowest working input frequency, nominal mode"
figure = "fmin.fmin_mhz"
cell = "tspc_div2"
max = 20
unit = "MHz"
at = {vfbb = 0.0, cload = 10e-15}

[[spec]]
name = "fmin_lowpower"
about = "lowest working input frequency, low-power mode"
figure = "fmin.fmin_mhz"
cell = "tspc_div2"
max = 20
unit = "MHz"
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15}

[[spec]]
name = "duty_3ghz"
about = "output duty cycle at 3 GHz, nominal mode"
figure = "divide.duty_pct"
cell = "tspc_div2"
min = 45
max = 55
unit = "%"
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "power_3ghz"
about = "average supply power at 3 GHz, nominal mode, 10 fF load"
figure = "divide.power_uw"
cell = "tspc_div2"
max = 250
unit = "uW"
corners = ["tt"]
reason = "the specification states supply power at the typical corner only"
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "area"
about = "cell area including its guard ring"
figure = "tspc_div2.area_um2"
max = 400
unit = "um2"

# 20-run fixed-seed Monte Carlo at 3 GHz, typical corner.
[[spec]]
name = "nominal_3ghz_mc"
about = "nominal mode divides a 3 GHz input, every mismatch sample"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
samples = 20
corners = ["tt"]
reason = "the specification runs its Monte Carlo at the typical corner"
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "duty_3ghz_mc"
about = "output duty cycle at 3 GHz, every mismatch sample"
figure = "divide.duty_pct"
cell = "tspc_div2"
min = 45
max = 55
unit = "%"
samples = 20
corners = ["tt"]
reason = "the specification runs its Monte Carlo at the typical corner"
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

# Stretch rows, measured and printed.
[[spec]]
name = "lowpower_2ghz"
about = "low-power mode divides a 2 GHz input"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
at = {vdd = 0.8, vfbb = 0.4, fin = 2.0e9, cload = 10e-15}

[[spec]]
name = "bias_current_125c"
about = "forward-bias junction current drawn from both body-bias pins at 125 C"
figure = "bias.ibias_ua"
cell = "tspc_div2"
max = 1
unit = "uA"
stretch = true
at = {vdd = 0.8, vfbb = 0.4, temp = 125}
