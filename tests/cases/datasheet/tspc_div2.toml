# tspc_div2 rows of the project configuration, for the datasheet tests
include = "tests/cases/datasheet/tspc_div2.limits.toml"

[[spec]]
name = "fmax_nominal"
about = "highest dividing input frequency, nominal mode"
figure = "fmax.fmax_ghz"
cell = "tspc_div2"
unit = "GHz"
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
reason = "a search of nine runs; CI takes the typical corner and both extremes, and make crossings takes every corner"
at = {vfbb = 0.0, cload = 10e-15, flo = 1e9, fhi = 12e9}

[[spec]]
name = "fmax_lowpower"
about = "highest dividing input frequency, low-power mode"
figure = "fmax.fmax_ghz"
cell = "tspc_div2"
unit = "GHz"
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
reason = "a search of nine runs; CI takes the typical corner and both extremes, and make crossings takes every corner"
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15, flo = 0.2e9, fhi = 6e9}

[[spec]]
name = "edge_nominal"
about = "largest 10 to 90 % clock edge time that still divides at 20 MHz, nominal mode"
figure = "edge.edge_ns"
cell = "tspc_div2"
unit = "ns"
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
reason = "a search of nine runs; CI takes the typical corner and both extremes, and make crossings takes every corner"
at = {vfbb = 0.0, cload = 10e-15}

[[spec]]
name = "edge_lowpower"
about = "largest 10 to 90 % clock edge time that still divides at 20 MHz, low-power mode"
figure = "edge.edge_ns"
cell = "tspc_div2"
unit = "ns"
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
reason = "a search of nine runs; CI takes the typical corner and both extremes, and make crossings takes every corner"
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15}

[[spec]]
name = "mode"
about = "divides in low-power mode and again in nominal mode, with the pins ramped in the stated order at 0.5 GHz"
figure = "mode.divides"
cell = "tspc_div2"
stretch = true
corners = ["tt", "ss_cold", "ff_hot"]
reason = "a long transient; CI takes the typical corner and both extremes, and make crossings takes every corner"
at = {vfbb = 0.0, cload = 10e-15}

[[spec]]
name = "sine_100mhz_nominal"
about = "divides a bare full-swing 100 MHz sine, nominal mode"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
at = {vfbb = 0.0, fin = 100e6, cload = 10e-15, sine = 1}

[[spec]]
name = "sine_100mhz_lowpower"
about = "divides a bare full-swing 100 MHz sine, low-power mode"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
stretch = true
at = {vdd = 0.8, vfbb = 0.4, fin = 100e6, cload = 10e-15, sine = 1}

