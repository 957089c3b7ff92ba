from dendrite import CmimArray

cell = CmimArray(
    "cmim_unknown_site",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#xA#",
        "####",
    ),
)
