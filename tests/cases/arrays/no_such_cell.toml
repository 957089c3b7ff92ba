# the 2:1 array drawn under another cell name
description = "tests/cases/arrays/cmim_case_2_1.py"
cell = "cmim_case_renamed"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]
