from dendrite import CmimArray

cell = CmimArray(
    "cmim_terminal_lower_case",
    terminals=(("a", 2), ("B", 1)),
    placement=(
        "####",
        "#aB#",
        "#.a#",
        "####",
    ),
)
