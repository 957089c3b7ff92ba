# first moved 0.91 um east, so that its east edge lies on the inner box's, at x 6.13 um
expect = "pass"

[[move]]
instance = "first"
by = [0.91, 0.0]
