include = "signoff/hantile.limits.toml"

[library]
cells = ["inv", "buf"]

[[cell]]
name = "tap"
