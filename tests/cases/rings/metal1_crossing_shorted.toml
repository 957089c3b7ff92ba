# the supply carried across the west side on a Metal1 bar laid over the loop, from the outer pad to the inner one
ring = "substrate_ring"
fails = ["Metal1: ring shorted to VDD"]
near = [-2.5, 3.8, -0.1, 4.2]

[[add]]
layer = "Metal1"
box = [-2.5, 3.95, -0.1, 4.05]
