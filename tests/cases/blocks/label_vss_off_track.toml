# the block's VSS label moved 1 um south of its track, onto no metal
fails = ["Metal3: VSS on no metal", "guard: VSS: no label of the block on metal from Metal1 to Metal4"]

[[move_label]]
label = "VSS"
by = [0.0, -1.0]
