from dendrite import CmimArray

cell = CmimArray(
    "cmim_ragged_rows",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "###",
    ),
)
