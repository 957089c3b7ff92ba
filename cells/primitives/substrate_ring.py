from dendrite import SubstrateRing

cell = SubstrateRing(
    "substrate_ring",
    inner=(12.0, 8.0),
    width=0.36,
)
