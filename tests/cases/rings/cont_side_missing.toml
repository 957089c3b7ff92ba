# every contact along the north side gone, the corner contacts kept
ring = "substrate_ring"
fails = ["Cont: ring open"]

[[remove]]
layer = "Cont"
box = [0.0, 8.0, 12.0, 12.0]
count = 36
