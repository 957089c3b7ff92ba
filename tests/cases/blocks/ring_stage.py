from dendrite import Block, Instance

# The 2:1 array's gate into a comparator inverter in a substrate ring, flipped so that its gate faces the
# array, and a second comparator inverter after it, outside the ring.
cell = Block(
    "ring_stage",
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
        "VSS": ("guard.VSS", "first.VSS", "second.VSS", "array.VSS"),
    },
    gate="gate",
)
