# first moved 0.515 um south, one grid step (5 nm) past the inner box's south edge
fails = ["guard: first (inverter_comparator) reaches 0.005 um past the inner box on the south"]

[[move]]
instance = "first"
by = [0.0, -0.515]
