# one grid step (5 nm) cut across the north side on Activ and Metal1, between two contacts
fails = ["guard: Activ: ring open", "guard: Metal1: ring open"]

[[cut]]
instance = "guard"
layer = "Activ"
box = [4.0, 6.2, 4.005, 7.2]

[[cut]]
instance = "guard"
layer = "Metal1"
box = [4.0, 6.2, 4.005, 7.2]
