# the substrate ring as built, read and written again without an edit
ring = "substrate_ring"
expect = "closed"
