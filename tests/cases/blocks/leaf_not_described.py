from dendrite import Block, Instance

# ring_stage with a ring that has no description
cell = Block(
    "leaf_not_described",
    port_order=("A", "B", "OUT", "VDD", "VSS"),
    instances=(
        Instance("guard", "absent_ring", row=0, order=0),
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
        "VSS": ("guard.VSS", "first.VSS", "second.VSS", "array.VSS"),
    },
    gate="gate",
)
