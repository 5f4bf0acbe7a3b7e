[library]
cells = ["prim_inv_1x"]
