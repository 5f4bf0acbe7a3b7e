include = "signoff/hantile.limits.toml"

[library]
cells = ["prim_inv_1x", 'tspc_div2_old']
layout = "build/gds/{cell}.gds"

[[bench]]
name = "inv"
deck = "benches/inv.sp"

[[cell]]
name = 'prim_mim_u4'
parasitics = "c"

# name = "delete_iso_ring" once the divider is drawn
[[fault]]
name = "delete_iso_ring_lvs"
command = "make check-rings"
