# a second supply crossing on Metal2 over the east side, with Via1 on Metal1 pads inside and outside the loop
ring = "substrate_ring"
expect = "closed"

[[add]]
layer = "Metal2"
box = [12.31, 5.85, 13.90, 6.15]

[[add]]
layer = "Metal1"
box = [12.31, 5.85, 12.61, 6.15]

[[add]]
layer = "Via1"
box = [12.365, 5.905, 12.555, 6.095]

[[add]]
layer = "Metal1"
box = [13.60, 5.85, 13.90, 6.15]

[[add]]
layer = "Via1"
box = [13.655, 5.905, 13.845, 6.095]
