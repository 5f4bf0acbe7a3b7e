include = "signoff/hantile.limits.toml"

[library]
cells = ["inv"]

[[cell]]
name = "tap"
