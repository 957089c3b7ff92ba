# the contact of the north row at x 3.80 to 3.96 um taken out
fails = ["guard: Cont: ring open"]

[[cut]]
instance = "guard"
layer = "Cont"
box = [3.78, 6.5, 3.98, 6.75]
