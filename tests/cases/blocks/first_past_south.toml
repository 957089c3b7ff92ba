# first moved south until its south edge lies one grid step (5 nm) past the inner box's south edge
fails = ["guard: first (inverter_comparator) reaches 0.005 um past the inner box on the south"]

[[move]]
instance = "first"
south_to = 1.145
