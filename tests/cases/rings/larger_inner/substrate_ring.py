from dendrite import SubstrateRing

cell = SubstrateRing(
    "substrate_ring",
    inner=(13.0, 8.0),
    width=0.36,
)
