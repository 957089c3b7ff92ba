# one grid step cut out of Metal1 across the east side
ring = "nwell_ring"
fails = ["Metal1: ring open"]

[[cut]]
layer = "Metal1"
box = [12.0, 2.500, 16.0, 2.505]
