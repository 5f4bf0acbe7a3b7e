[[fault]]
name = "delete_iso_ring"
command = "make check-rings"
