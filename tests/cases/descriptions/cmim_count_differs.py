from dendrite import CmimArray

cell = CmimArray(
    "cmim_count_differs",
    terminals=(("A", 3), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
