# first moved east until its east edge lies on the inner box's, at x 6.13 um
expect = "pass"

[[move]]
instance = "first"
east_to = 6.13
