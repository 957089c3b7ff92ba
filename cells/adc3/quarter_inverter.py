from dendrite import Block, Instance

# The inverter 1/4: VIN_UP on the two A units of the array, VDD on its B unit, and the gate parked
# at VDD by the reset switch while RESETB is low. The inverter is mirrored so that its gate pad
# faces the array, and the gate leaves the array's gap on Metal2 under the west dummies, then
# passes over the inverter's pmos to the switch's drain.
cell = Block(
    "quarter_inverter",
    port_order=("VIN_UP", "RESETB", "OUT", "VDD", "VSS"),
    row_height=40.0,
    space=1.0,
    gate="GATE",
    instances=(
        Instance("ring", "quarter_inverter_ring", row=0, order=0),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("reset", "reset_switch_p", inside="ring", order=0),
        Instance("inverter", "inverter_comparator", inside="ring", order=1, orientation="FN"),
    ),
    nets={
        "GATE": ("array.TOP", "inverter.A", "reset.D"),
        "VIN_UP": ("array.A",),
        "RESETB": ("reset.RESETB",),
        "OUT": ("inverter.Y",),
        "VDD": ("array.B", "inverter.VDD", "reset.VDD", "ring.VDD"),
        "VSS": ("array.VSS", "inverter.VSS", "ring.VSS"),
    },
)
