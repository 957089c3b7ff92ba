from dendrite import CmimArray

cell = CmimArray(
    "cmim_unit_under_minimum",
    unit=1.135,
    pitch=3.0,
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
