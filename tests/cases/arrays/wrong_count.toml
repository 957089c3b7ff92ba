# the 4:1:1:1 array with a fifth A unit in the gap below the centre
description = "tests/cases/arrays/cmim_case_4_1_1_1.py"
placement = [
    "#####",
    "#ABA#",
    "#C.D#",
    "#AAA#",
    "#####",
]
