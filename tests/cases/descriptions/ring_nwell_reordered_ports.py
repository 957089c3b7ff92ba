from dendrite import NwellRing

cell = NwellRing(
    "ring_nwell_reordered_ports",
    inner=(12.0, 8.0),
    width=0.36,
    port_order=("VSS", "VDD"),
)
