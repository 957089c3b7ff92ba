from dendrite import NwellRing

cell = NwellRing(
    "ring_inner_height_under_minimum",
    inner=(12.0, 1.995),
    width=0.36,
)
