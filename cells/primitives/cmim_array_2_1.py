from dendrite import CmimArray

# A (the input, two units) on the diagonal through the centre, B beside it; TOP leaves through the gap
cell = CmimArray(
    "cmim_array_2_1",
    terminals=(("A", 2), ("B", 1)),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
