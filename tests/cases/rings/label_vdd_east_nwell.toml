# the n-well ring's VDD label moved 5 um east, off the loop into empty space
ring = "nwell_ring"
fails = ["Metal1: VDD on no metal"]

[[move]]
label = "VDD"
by = [5.0, 0.0]
