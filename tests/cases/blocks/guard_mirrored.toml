# the ring placed mirrored, with its origin at the east edge of the inner box (6.13, 1.15 um), so that the inner box
# stays where it was and the crossing moves to the east side
expect = "pass"

[[place]]
instance = "guard"
mirror = true
at = [6.13, 1.15]
