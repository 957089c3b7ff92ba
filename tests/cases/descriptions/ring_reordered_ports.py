from dendrite import SubstrateRing

cell = SubstrateRing(
    "ring_reordered_ports",
    inner=(12.0, 8.0),
    width=0.36,
    port_order=("VDD", "VSS"),
)
