from dendrite import CmimArray

cell = CmimArray(
    "cmim_unit_off_device_grid",
    unit=5.805,
    pitch=7.26,
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
