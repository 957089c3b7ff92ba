# a 0.5 um gap cut across the east side of the ring on every loop layer
fails = ["guard: Activ: ring open", "guard: Cont: ring open", "guard: Metal1: ring open"]
near = [6.8, 3.0, 7.4, 3.5]

[[cut]]
instance = "guard"
layer = "Activ"
box = [6.8, 3.0, 7.4, 3.5]

[[cut]]
instance = "guard"
layer = "Cont"
box = [6.8, 3.0, 7.4, 3.5]

[[cut]]
instance = "guard"
layer = "Metal1"
box = [6.8, 3.0, 7.4, 3.5]
