# the 2:1 array without the dummy at column 3, row 2
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB.",
    "#.A#",
    "####",
]
