include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[fault]]
name = "delete_iso\u005fring"
command = "make check-rings"
