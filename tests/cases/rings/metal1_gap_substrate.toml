# one grid step cut out of the substrate ring's Metal1 across the west side, beside the crossing
ring = "substrate_ring"
fails = ["Metal1: ring open"]

[[cut]]
layer = "Metal1"
box = [-4.0, 4.600, 0.0, 4.605]
