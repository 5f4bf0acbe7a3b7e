include = "signoff/hantile.limits.toml"

[[fault]]
name = "delete_iso_ring
command = "make check-rings"
