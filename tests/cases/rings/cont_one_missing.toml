# one contact gone from the middle of the south side
ring = "nwell_ring"
fails = ["Cont: ring open"]

[[remove]]
layer = "Cont"
box = [5.9, -3.0, 6.2, 0.0]
count = 1
