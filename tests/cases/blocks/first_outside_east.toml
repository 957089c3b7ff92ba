# first moved 1.5 um east, so that it reaches 0.59 um past the inner box but stays clear of the loop
fails = ["guard: first (inverter_comparator) reaches 0.590 um past the inner box on the east"]

[[move]]
instance = "first"
by = [1.5, 0.0]
