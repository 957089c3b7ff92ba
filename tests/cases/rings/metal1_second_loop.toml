# a second closed Metal1 loop around the n-well ring, on no port
ring = "nwell_ring"
fails = ["Metal1: loop apart from VDD"]
near = [-4.0, -4.0, 16.0, 12.0]

[[add]]
layer = "Metal1"
box = [-4.0, -4.0, 16.0, -3.5]

[[add]]
layer = "Metal1"
box = [-4.0, 11.5, 16.0, 12.0]

[[add]]
layer = "Metal1"
box = [-4.0, -3.5, -3.5, 11.5]

[[add]]
layer = "Metal1"
box = [15.5, -3.5, 16.0, 11.5]
