from dendrite import Block, Instance

# The inverter 3/4: quarter_inverter with its B unit on REFERENCE instead of VDD. The driver holds
# REFERENCE at VDD in refresh and pulls it to ground once SAMPLE rises. The comparator, switch and
# ring are placed as in quarter_inverter, so the gate takes the same route, and the driver sits east
# of the array, outside the ring.
cell = Block(
    "three_quarter_inverter",
    port_order=("VIN_UP", "SAMPLE", "RESETB", "OUT", "VDD", "VSS"),
    row_height=40.0,
    space=1.0,
    gate="GATE",
    instances=(
        Instance("ring", "quarter_inverter_ring", row=0, order=0),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("driver", "inverter_buffer", row=0, order=2),
        Instance("reset", "reset_switch_p", inside="ring", order=0),
        Instance("inverter", "inverter_comparator", inside="ring", order=1, orientation="FN"),
    ),
    nets={
        "GATE": ("array.TOP", "inverter.A", "reset.D"),
        "VIN_UP": ("array.A",),
        "REFERENCE": ("array.B", "driver.Y"),
        "SAMPLE": ("driver.A",),
        "RESETB": ("reset.RESETB",),
        "OUT": ("inverter.Y",),
        "VDD": ("driver.VDD", "inverter.VDD", "reset.VDD", "ring.VDD"),
        "VSS": ("array.VSS", "driver.VSS", "inverter.VSS", "ring.VSS"),
    },
)
