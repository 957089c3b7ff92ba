from dendrite import CmimArray

# the 2:1 map of cells/primitives, frozen here so that the cases keep their coordinates
cell = CmimArray(
    "cmim_case_2_1",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
