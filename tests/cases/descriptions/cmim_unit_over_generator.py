from dendrite import CmimArray

cell = CmimArray(
    "cmim_unit_over_generator",
    unit=30.01,
    pitch=31.47,
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
