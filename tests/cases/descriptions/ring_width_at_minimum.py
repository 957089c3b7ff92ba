from dendrite import NwellRing

cell = NwellRing(
    "ring_width_at_minimum",
    inner=(12.0, 8.0),
    width=0.30,
)
