# the 2:1 array with the dummy at column 0, row 2 on A below, its top plate strapped to the dummy north of it
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]

[[wired]]
site = [0, 2]
top = "open"
bottom = "A"

[[shape]]
layer = "TopMetal1"
box = [-0.5, 16.5, 0.5, 19.75]
