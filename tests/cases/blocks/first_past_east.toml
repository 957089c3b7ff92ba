# first moved 0.915 um east, one grid step (5 nm) past the inner box's east edge
fails = ["guard: first (inverter_comparator) reaches 0.005 um past the inner box on the east"]

[[move]]
instance = "first"
by = [0.915, 0.0]
