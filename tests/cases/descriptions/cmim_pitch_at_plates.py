from dendrite import CmimArray

cell = CmimArray(
    "cmim_pitch_at_plates",
    pitch=7.25,
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
