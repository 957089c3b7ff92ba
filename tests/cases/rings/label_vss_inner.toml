# the substrate ring's VSS label moved 7 um west, off the loop into the inner box
ring = "substrate_ring"
fails = ["Metal1: VSS on no metal"]

[[move]]
label = "VSS"
by = [-7.0, 0.0]
