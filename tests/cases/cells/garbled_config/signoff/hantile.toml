include = "signoff/hantile.limits.toml"

[library
cells = ["inv"]
