from dendrite import SubstrateRing

# Holds the nmos reset switch (1.47 um wide) and a Neuron inverter (2.99 x 3.79 um) side by side,
# 1 um apart. VDD crosses on the north side, straight above the inverter's rail, because the
# switch's VSS rail lies between the inverter and the west side.
cell = SubstrateRing(
    "neuron_ring",
    inner=(5.5, 3.8),
    width=0.36,
    crossing="north",
)
