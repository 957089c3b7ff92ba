# first moved 0.51 um south, so that its south edge lies on the inner box's, at y 1.15 um
expect = "pass"

[[move]]
instance = "first"
by = [0.0, -0.51]
