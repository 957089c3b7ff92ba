# the 2:1 array drawn without its MIM layer
description = "tests/cases/arrays/cmim_case_2_1.py"
omit = ["MIM"]
placement = [
    "####",
    "#AB#",
    "#.A#",
    "####",
]
