# no GDS where the ring should be
ring = "substrate_ring"
gds = "absent"
cant_run = "no such GDS"
