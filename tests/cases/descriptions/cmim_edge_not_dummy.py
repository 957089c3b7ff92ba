from dendrite import CmimArray

cell = CmimArray(
    "cmim_edge_not_dummy",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.AA",
        "####",
    ),
)
