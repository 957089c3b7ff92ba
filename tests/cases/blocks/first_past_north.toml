# first, which touches the inner box's north edge, moved one grid step (5 nm) north
fails = ["guard: first (inverter_comparator) reaches 0.005 um past the inner box on the north"]

[[move]]
instance = "first"
by = [0.0, 0.005]
