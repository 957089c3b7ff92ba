from dendrite import CmimArray

cell = CmimArray(
    "cmim_unit_at_minimum",
    unit=1.14,
    pitch=2.59,
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
