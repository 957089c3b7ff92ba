from dendrite import Block, Instance

# Neuron.0: VIN_DOWN on the four A units of the array, V14B, V12B and V34B on its B, C and D units,
# and the gate parked at ground by the reset switch while RESET is high. The gate leaves the array's
# west gap on Metal2 under the west dummies, crossing A's strip once.
cell = Block(
    "neuron0",
    port_order=("VIN_DOWN", "V14B", "V12B", "V34B", "RESET", "OUT", "VDD", "VSS"),
    row_height=45.0,
    space=1.0,
    gate="GATE",
    instances=(
        Instance("ring", "neuron_ring", row=0, order=0),
        Instance("array", "cmim_array_4_1_1_1", row=0, order=1),
        Instance("reset", "reset_switch_n", inside="ring", order=0),
        Instance("inverter", "inverter_neuron0", inside="ring", order=1, orientation="FN"),
    ),
    nets={
        "GATE": ("array.TOP", "inverter.A", "reset.D"),
        "VIN_DOWN": ("array.A",),
        "V14B": ("array.B",),
        "V12B": ("array.C",),
        "V34B": ("array.D",),
        "RESET": ("reset.RESET",),
        "OUT": ("inverter.Y",),
        "VDD": ("inverter.VDD", "ring.VDD"),
        "VSS": ("array.VSS", "inverter.VSS", "reset.VSS", "ring.VSS"),
    },
)
