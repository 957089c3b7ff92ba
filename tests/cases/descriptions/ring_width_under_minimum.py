from dendrite import SubstrateRing

cell = SubstrateRing(
    "ring_width_under_minimum",
    inner=(12.0, 8.0),
    width=0.295,
)
