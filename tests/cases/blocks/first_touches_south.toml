# first moved south until its south edge lies on the inner box's, at y 1.15 um
expect = "pass"

[[move]]
instance = "first"
south_to = 1.15
