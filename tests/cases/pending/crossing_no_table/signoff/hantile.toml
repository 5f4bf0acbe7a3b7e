include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]
