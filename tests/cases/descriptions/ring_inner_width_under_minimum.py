from dendrite import SubstrateRing

cell = SubstrateRing(
    "ring_inner_width_under_minimum",
    inner=(1.995, 8.0),
    width=0.36,
)
