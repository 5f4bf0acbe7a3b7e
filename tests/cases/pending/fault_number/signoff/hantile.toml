include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[fault]]
name = 3
command = "make check-rings"
