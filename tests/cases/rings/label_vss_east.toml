# the substrate ring's VSS label moved 5 um east, off the loop into empty space
ring = "substrate_ring"
fails = ["Metal1: VSS on no metal"]

[[move]]
label = "VSS"
by = [5.0, 0.0]
