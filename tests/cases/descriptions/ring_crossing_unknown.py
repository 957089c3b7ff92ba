from dendrite import NwellRing

cell = NwellRing(
    "ring_crossing_unknown",
    inner=(12.0, 8.0),
    width=0.36,
    crossing="up",
)
