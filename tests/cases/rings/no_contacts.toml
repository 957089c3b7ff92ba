# every contact gone, so the Cont row can't be checked
ring = "nwell_ring"
cant_run = "Cont: no shapes"

[[remove]]
layer = "Cont"
box = [-100.0, -100.0, 100.0, 100.0]
