# a block whose ring has no description beside it or in cells/
description = "tests/cases/blocks/leaf_not_described.py"
cant_run = "no description of absent_ring"
