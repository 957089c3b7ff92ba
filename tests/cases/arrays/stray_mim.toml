# the 2:1 array with a stray 0.6 um MIM square beside the dummy at column 3, row 2
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]

[[shape]]
layer = "MIM"
box = [18.15, 14.2, 18.75, 14.8]
