# the 2:1 array with a MIM strip from the A unit at column 1, row 2 to the dummy west of it
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]

[[shape]]
layer = "MIM"
box = [2.8, 14.0, 4.45, 15.0]
