# the two Via1 of the block on the south side of the loop taken out (the VSS drop to the track and first's VSS),
# so the loop stays closed on a net of its own
fails = ["guard: Metal1: loop apart from VSS", "guard: Activ: loop apart from VSS"]
near = [0.48, 0.0, 7.28, 6.80]

[[remove]]
layer = "Via1"
box = [0.48, 0.0, 7.28, 0.36]
count = 2
