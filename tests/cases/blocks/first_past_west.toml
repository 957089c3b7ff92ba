# first, which touches the inner box's west edge, moved one grid step (5 nm) west
fails = ["guard: first (inverter_comparator) reaches 0.005 um past the inner box on the west"]

[[move]]
instance = "first"
by = [-0.005, 0.0]
