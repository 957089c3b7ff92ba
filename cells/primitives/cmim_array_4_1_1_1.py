from dendrite import CmimArray

# A (the input, four units) on the corners of the inner square, B, C and D beside the empty centre;
# TOP leaves through the gap below it, between the two lower A units
cell = CmimArray(
    "cmim_array_4_1_1_1",
    terminals=(("A", 4), ("B", 1), ("C", 1), ("D", 1)),
    placement=(
        "#####",
        "#ABA#",
        "#C.D#",
        "#A.A#",
        "#####",
    ),
)
