# the 4:1:1:1 array without the dummy at its south-west corner
description = "tests/cases/arrays/cmim_case_4_1_1_1.py"
placement = [
    "#####",
    "#ABA#",
    "#C.D#",
    "#A.A#",
    ".####",
]
