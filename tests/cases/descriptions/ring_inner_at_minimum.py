from dendrite import SubstrateRing

cell = SubstrateRing(
    "ring_inner_at_minimum",
    inner=(2.0, 2.0),
    width=0.36,
)
