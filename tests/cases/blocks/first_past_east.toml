# first moved east until its east edge lies one grid step (5 nm) past the inner box's east edge
fails = ["guard: first (inverter_comparator) reaches 0.005 um past the inner box on the east"]

[[move]]
instance = "first"
east_to = 6.135
