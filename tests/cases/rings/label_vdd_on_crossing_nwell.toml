# the n-well ring's VDD label moved onto the inner Metal1 pad of the VSS crossing, on metal but off the loop
ring = "nwell_ring"
fails = ["Metal1: VDD not on the ring"]

[[move]]
label = "VDD"
by = [-13.57, 0.0]
