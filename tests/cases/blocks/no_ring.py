from dendrite import Block, Instance

# ring_stage without its ring
cell = Block(
    "no_ring",
    port_order=("A", "B", "OUT", "VDD", "VSS"),
    instances=(
        Instance("first", "inverter_comparator", row=0, order=0, orientation="FN"),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("second", "inverter_comparator", row=0, order=2),
    ),
    nets={
        "A": ("array.A",),
        "B": ("array.B",),
        "gate": ("array.TOP", "first.A"),
        "middle": ("first.Y", "second.A"),
        "OUT": ("second.Y",),
        "VDD": ("first.VDD", "second.VDD"),
        "VSS": ("first.VSS", "second.VSS", "array.VSS"),
    },
    gate="gate",
)
