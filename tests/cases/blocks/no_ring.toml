# a block that holds no ring
description = "tests/cases/blocks/no_ring.py"
cant_run = "no_ring holds no ring"
