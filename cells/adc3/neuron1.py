from dendrite import Block, Instance

# Neuron.1: VIN_DOWN on the two A units of the array, V12B on its B unit, and the gate parked at
# ground by the reset switch while RESET is high. It is laid out as the inverter stages are: the
# inverter is mirrored so that its gate pad faces the array, and the gate leaves the array's gap on
# Metal2 under the west dummies.
cell = Block(
    "neuron1",
    port_order=("VIN_DOWN", "V12B", "RESET", "OUT", "VDD", "VSS"),
    row_height=40.0,
    space=1.0,
    gate="GATE",
    instances=(
        Instance("ring", "neuron_ring", row=0, order=0),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("reset", "reset_switch_n", inside="ring", order=0),
        Instance("inverter", "inverter_neuron1", inside="ring", order=1, orientation="FN"),
    ),
    nets={
        "GATE": ("array.TOP", "inverter.A", "reset.D"),
        "VIN_DOWN": ("array.A",),
        "V12B": ("array.B",),
        "RESET": ("reset.RESET",),
        "OUT": ("inverter.Y",),
        "VDD": ("inverter.VDD", "ring.VDD"),
        "VSS": ("array.VSS", "inverter.VSS", "reset.VSS", "ring.VSS"),
    },
)
