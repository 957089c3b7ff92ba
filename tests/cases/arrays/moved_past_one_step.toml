# B moved 75 nm north, so its centroid is 1.01 steps from the centre
description = "tests/cases/arrays/cmim_case_4_1_1_1.py"
placement = [
    "#####",
    "#ABA#",
    "#C.D#",
    "#A.A#",
    "#####",
]

[[moved]]
site = [2, 3]
by = [0.0, 0.075]
