# the built GDS cut off after half of its bytes
ring = "substrate_ring"
truncate = 0.5
cant_run = "not a readable layout"
