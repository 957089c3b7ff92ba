# the 2:1 array with a dummy's TopVia1 tie on the A unit at column 1, row 2, which shorts its two plates
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]

[[wired]]
site = [1, 2]
top = "VSS"
