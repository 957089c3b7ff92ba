# a text file where the GDS should be
ring = "substrate_ring"
text = "substrate_ring: this is no layout\n"
cant_run = "not a readable layout"
