from dendrite import CmimArray

cell = CmimArray(
    "cmim_kit_nokit",
    kit="nokit",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
