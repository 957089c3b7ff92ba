from dendrite import Mos, ResetSwitch

cell = ResetSwitch(
    "reset_switch_two_fingers",
    pmos=Mos("sg13_lv_pmos", w=0.30, l=0.13, fingers=2),
)
