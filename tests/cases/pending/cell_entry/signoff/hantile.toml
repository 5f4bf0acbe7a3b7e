include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x"]

[[cell]]
name = "tspc_div2"
parasitics = "rc"
