# the project's own rows that the crossings run at the named corners
include = "limits.toml"

[[spec]]
name = "fmax_nominal"
figure = "fmax.fmax_ghz"
unit = "GHz"
stretch = true
at = {vfbb = 0.0, cload = 10e-15, flo = 1e9, fhi = 12e9}

[[spec]]
name = "fmax_lowpower"
figure = "fmax.fmax_ghz"
unit = "GHz"
stretch = true
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15, flo = 0.2e9, fhi = 6e9}

[[spec]]
name = "mode"
figure = "mode.divides"
stretch = true
at = {vfbb = 0.0, cload = 10e-15}
