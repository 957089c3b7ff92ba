# the VSS label and the outer VDD label both moved into empty space, which must not read as one shared net
ring = "substrate_ring"
fails = ["Metal1: VSS on no metal", "Metal1: VDD on no metal"]

[[move]]
label = "VSS"
by = [5.0, 0.0]

[[move]]
label = "VDD"
at = [-1.48, 4.0]
by = [-2.0, 0.0]
