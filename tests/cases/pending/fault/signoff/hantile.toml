include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[fault]]
name = "delete_iso_ring"
command = "make check-rings"
