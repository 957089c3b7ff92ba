# the 2:1 array with a stray label Z on the Metal3 line of A
description = "tests/cases/arrays/cmim_case_2_1.py"
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]

[[label]]
text = "Z"
layer = "Metal3"
at = [-4.625, -2.0]
