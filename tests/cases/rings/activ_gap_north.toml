# one grid step cut out of Activ across the north side
ring = "substrate_ring"
fails = ["Activ: ring open"]

[[cut]]
layer = "Activ"
box = [6.000, 8.0, 6.005, 12.0]
