from dendrite import NwellRing

cell = NwellRing(
    "nwell_ring",
    inner=(12.0, 8.0),
    width=0.36,
)
