# the 4:1:1:1 array with no Via4 under the A unit at column 1, row 3
description = "tests/cases/arrays/cmim_case_4_1_1_1.py"
placement = [
    "#####",
    "#ABA#",
    "#C.D#",
    "#A.A#",
    "#####",
]

[[wired]]
site = [1, 3]
bottom = "open"
