from dendrite import SubstrateRing

# room for one comparator inverter
cell = SubstrateRing(
    "stage_ring",
    inner=(4.5, 4.5),
    width=0.36,
)
