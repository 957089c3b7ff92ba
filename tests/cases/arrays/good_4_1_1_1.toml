# the 4:1:1:1 array as described, with B, C and D exactly one step from the centre
description = "tests/cases/arrays/cmim_case_4_1_1_1.py"
placement = [
    "#####",
    "#ABA#",
    "#C.D#",
    "#A.A#",
    "#####",
]
