# the supply carried across the west side on Metal1, through a cut in the loop
ring = "substrate_ring"
fails = ["Metal1: ring open"]

[[cut]]
layer = "Metal1"
box = [-4.0, 1.6, 0.0, 2.4]

[[add]]
layer = "Metal1"
box = [-4.0, 1.9, -0.1, 2.1]
