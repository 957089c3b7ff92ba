# the substrate ring's VSS label moved onto the inner Metal1 pad of the VDD crossing, on metal but off the loop
ring = "substrate_ring"
fails = ["Metal1: VSS not on the ring"]

[[move]]
label = "VSS"
by = [-13.43, 0.0]
