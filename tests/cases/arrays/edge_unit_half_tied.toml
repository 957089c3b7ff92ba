# the 2:1 array with the edge unit at column 0, row 2 on TOP instead of VSS
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]

[[wired]]
site = [0, 2]
top = "TOP"
