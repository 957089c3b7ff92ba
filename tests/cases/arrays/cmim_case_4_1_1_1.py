from dendrite import CmimArray

# the 4:1:1:1 map of cells/primitives, frozen here so that the cases keep their coordinates
cell = CmimArray(
    "cmim_case_4_1_1_1",
    terminals=(("A", 4), ("B", 1), ("C", 1), ("D", 1)),
    placement=(
        "#####",
        "#ABA#",
        "#C.D#",
        "#A.A#",
        "#####",
    ),
)
