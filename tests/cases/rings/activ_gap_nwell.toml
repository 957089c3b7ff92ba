# one grid step cut out of the n-well ring's Activ across the south side, near the corner
ring = "nwell_ring"
fails = ["Activ: ring open"]

[[cut]]
layer = "Activ"
box = [11.500, -4.0, 11.505, 0.0]
