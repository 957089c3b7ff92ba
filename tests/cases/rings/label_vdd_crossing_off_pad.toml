# the VDD label of the crossing's outer pad moved 2 um west, off the pad into empty space
ring = "substrate_ring"
fails = ["Metal1: VDD on no metal"]

[[move]]
label = "VDD"
at = [-1.48, 4.0]
by = [-2.0, 0.0]
