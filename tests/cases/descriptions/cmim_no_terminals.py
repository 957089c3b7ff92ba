from dendrite import CmimArray

cell = CmimArray(
    "cmim_no_terminals",
    terminals=(),
    placement=(
        "####",
        "#AB#",
        "#.A#",
        "####",
    ),
)
