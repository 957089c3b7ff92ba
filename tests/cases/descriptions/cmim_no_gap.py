from dendrite import CmimArray

cell = CmimArray(
    "cmim_no_gap",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "#####",
        "#ABA#",
        "#####",
    ),
)
