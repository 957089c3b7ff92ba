# B 0.1 um north and C 0.2 um west, both past one step, C the worse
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
by = [0.0, 0.1]

[[moved]]
site = [1, 2]
by = [-0.2, 0.0]
