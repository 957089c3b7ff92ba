# no description at the path given
ring = "substrate_ring"
description = "tests/cases/rings/absent/substrate_ring.py"
cant_run = "no such description"
