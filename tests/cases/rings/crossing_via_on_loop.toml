# a Via1 from the crossing's Metal2 down onto the loop, which shorts the supply to the ring
ring = "substrate_ring"
fails = ["Metal1: ring shorted to VDD"]
near = [-1.7, 3.8, -0.3, 4.2]

[[add]]
layer = "Via1"
box = [-1.065, 3.905, -0.875, 4.095]
