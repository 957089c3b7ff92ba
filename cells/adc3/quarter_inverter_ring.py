from dendrite import SubstrateRing

# Holds the reset switch (1.49 um wide) and the comparator inverter (2.93 x 4.31 um) side by side,
# 1 um apart. VDD crosses on the west side, away from the gate, which comes in from the array on
# the east.
cell = SubstrateRing(
    "quarter_inverter_ring",
    inner=(5.5, 4.4),
    width=0.36,
    crossing="west",
)
