from dendrite import CmimArray

cell = CmimArray(
    "cmim_terminal_named_top",
    terminals=(("TOP", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
