# the ring and first both moved 0.2 um west of where the description places them; the via stacks of VSS on the
# south side still land on the loop
expect = "pass"

[[move]]
instance = "guard"
by = [-0.2, 0.0]

[[move]]
instance = "first"
by = [-0.2, 0.0]
