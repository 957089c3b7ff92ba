from dendrite import SubstrateRing

cell = SubstrateRing(
    "ring_width_on_grid",
    inner=(12.005, 8.0),
    width=0.305,
)
