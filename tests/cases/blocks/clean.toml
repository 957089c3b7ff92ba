# the block as built, read and written again without an edit; first touches the inner box on the west and north
expect = "pass"
