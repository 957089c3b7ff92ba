# the 4:1:1:1 array with C and D traded places, every centroid still within one step
description = "tests/cases/arrays/cmim_case_4_1_1_1.py"
placement = [
    "#####",
    "#ABA#",
    "#D.C#",
    "#A.A#",
    "#####",
]
