# the substrate ring checked against a description whose inner box is 1 um wider, so the east side lies in it
ring = "substrate_ring"
description = "tests/cases/rings/larger_inner/substrate_ring.py"
fails = ["Activ: ring reaches into the inner box", "Cont: ring reaches into the inner box",
         "Metal1: ring reaches into the inner box"]
near = [12.0, -1.5, 13.0, 9.5]
