from dendrite import SubstrateRing

cell = SubstrateRing(
    "ring_inner_off_grid",
    inner=(12.0, 8.002),
    width=0.36,
)
