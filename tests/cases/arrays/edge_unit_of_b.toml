# the 2:1 array with B swapped into the dummy ring at column 3, row 2
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#A#B",
    "#.A#",
    "####",
]
