# the north-east corner contact gone
ring = "substrate_ring"
fails = ["Cont: ring open"]

[[remove]]
layer = "Cont"
box = [12.8, 8.8, 14.0, 10.0]
count = 1
