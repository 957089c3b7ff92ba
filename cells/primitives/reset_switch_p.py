from dendrite import Mos, ResetSwitch

# minimum, for a small release step on the gate and little leakage while it floats
cell = ResetSwitch(
    "reset_switch_p",
    pmos=Mos("sg13_lv_pmos", w=0.15, l=0.13),
)
