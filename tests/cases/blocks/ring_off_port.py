from dendrite import Block, Instance

# ring_stage with the ring and first on a ground of their own, apart from the port VSS
cell = Block(
    "ring_off_port",
    port_order=("A", "B", "OUT", "VDD", "VSS"),
    instances=(
        Instance("guard", "stage_ring", row=0, order=0),
        Instance("first", "inverter_comparator", orientation="FN", inside="guard"),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("second", "inverter_comparator", row=0, order=2),
    ),
    nets={
        "A": ("array.A",),
        "B": ("array.B",),
        "gate": ("array.TOP", "first.A"),
        "middle": ("first.Y", "second.A"),
        "OUT": ("second.Y",),
        "VDD": ("guard.VDD", "first.VDD", "second.VDD"),
        "ground": ("guard.VSS", "first.VSS"),
        "VSS": ("second.VSS", "array.VSS"),
    },
    gate="gate",
)
