from dendrite import CmimArray

# A (the input, four units) on the corners of the inner square, B, C and D beside the empty centre.
# TOP leaves through the west gap, so that the gate runs out under the west dummies and crosses only
# A's strip, and every unit keeps two straps.
cell = CmimArray(
    "cmim_array_4_1_1_1",
    terminals=(("A", 4), ("B", 1), ("C", 1), ("D", 1)),
    placement=(
        "#####",
        "#ABA#",
        "#..C#",
        "#ADA#",
        "#####",
    ),
)
