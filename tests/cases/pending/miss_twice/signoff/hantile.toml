include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[spec]]
name = "lpf_droop"
figure = "lpf_hold.droop_mv"
max = 2
stretch = true
