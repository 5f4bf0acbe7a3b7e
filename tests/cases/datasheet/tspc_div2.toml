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
name = "tcq_3ghz"
about = "CLK rising to Q rising, from the clock edge that caused it, nominal mode, 3 GHz, 10 fF"
figure = "divide.tcq_ps"
cell = "tspc_div2"
unit = "ps"
stretch = true
at = {vfbb = 0.0, fin = 3.0e9, cload = 10e-15}

[[spec]]
name = "edge_triangle_nominal"
about = "divides at 20 MHz with a triangle clock, rise and fall each half the period (20 ns from 10 to 90 %), nominal mode"
figure = "edge.divides"
cell = "tspc_div2"
min = 1
at = {vfbb = 0.0, cload = 10e-15, rise = 20e-9, fall = 20e-9}

[[spec]]
name = "edge_triangle_lowpower"
about = "divides at 20 MHz with a triangle clock, rise and fall each half the period (20 ns from 10 to 90 %), low-power mode"
figure = "edge.divides"
cell = "tspc_div2"
min = 1
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15, rise = 20e-9, fall = 20e-9}

[[spec]]
name = "edge_slowrise_nominal"
about = "divides at 20 MHz with a 20 ns rise (10 to 90 %) and a 24 ps fall, nominal mode"
figure = "edge.divides"
cell = "tspc_div2"
min = 1
at = {vfbb = 0.0, cload = 10e-15, rise = 20e-9, fall = 24e-12}

[[spec]]
name = "edge_slowrise_lowpower"
about = "divides at 20 MHz with a 20 ns rise (10 to 90 %) and a 24 ps fall, low-power mode"
figure = "edge.divides"
cell = "tspc_div2"
min = 1
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15, rise = 20e-9, fall = 24e-12}

[[spec]]
name = "edge_slowfall_nominal"
about = "divides at 20 MHz with a 24 ps rise and a 20 ns fall (10 to 90 %), nominal mode"
figure = "edge.divides"
cell = "tspc_div2"
min = 1
at = {vfbb = 0.0, cload = 10e-15, rise = 24e-12, fall = 20e-9}

[[spec]]
name = "edge_slowfall_lowpower"
about = "divides at 20 MHz with a 24 ps rise and a 20 ns fall (10 to 90 %), low-power mode"
figure = "edge.divides"
cell = "tspc_div2"
min = 1
at = {vdd = 0.8, vfbb = 0.4, cload = 10e-15, rise = 24e-12, fall = 20e-9}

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
name = "nodivide_6p49mhz_lowpower"
about = "low-power mode at ff and 125 C does not divide 6.49 MHz, below its fmin"
figure = "divide.divides"
cell = "tspc_div2"
max = 0
corners = ["ff_hot"]
reason = "the case of the time-step study, at the corner with the most leakage"
at = {vdd = 0.8, vfbb = 0.4, fin = 6.49382e6, cload = 10e-15}

[[spec]]
name = "sine_100mhz_nominal"
about = "divides a bare full-swing 100 MHz sine, nominal mode"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
at = {vfbb = 0.0, fin = 100e6, cload = 10e-15, sine = 1}

[[spec]]
name = "sine_100mhz_lowpower"
about = "divides a bare full-swing 100 MHz sine, low-power mode"
figure = "divide.divides"
cell = "tspc_div2"
min = 1
at = {vdd = 0.8, vfbb = 0.4, fin = 100e6, cload = 10e-15, sine = 1}
