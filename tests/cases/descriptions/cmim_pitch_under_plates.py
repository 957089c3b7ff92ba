from dendrite import CmimArray

cell = CmimArray(
    "cmim_pitch_under_plates",
    pitch=7.245,
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
