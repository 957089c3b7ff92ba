# the 2:1 array as described
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]
