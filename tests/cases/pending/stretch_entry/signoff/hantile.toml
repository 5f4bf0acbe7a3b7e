include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[bench]]
name = "lpf_hold"
deck = "benches/hold.sp"
