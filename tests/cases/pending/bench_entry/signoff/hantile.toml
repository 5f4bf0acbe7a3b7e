include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[bench]]
name = 'divide'
deck = 'benches/div2.sp'
