from dendrite import NwellRing

cell = NwellRing(
    "ring_width_off_grid",
    inner=(12.0, 8.0),
    width=0.362,
)
