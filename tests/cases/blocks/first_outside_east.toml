# first moved east until its east edge lies 0.59 um past the inner box's (x 6.13 um), clear of the loop
fails = ["guard: first (inverter_comparator) reaches 0.590 um past the inner box on the east"]

[[move]]
instance = "first"
east_to = 6.72
