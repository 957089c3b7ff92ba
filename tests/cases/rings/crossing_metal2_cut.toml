# the Metal2 of the supply crossing cut over the loop, so the inner pad is apart from the outer one
ring = "substrate_ring"
fails = ["Metal1: VDD open"]
near = [-0.5, 3.8, -0.3, 4.2]

[[cut]]
layer = "Metal2"
box = [-1.0, 3.8, -0.95, 4.2]
