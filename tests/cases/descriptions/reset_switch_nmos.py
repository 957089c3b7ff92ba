from dendrite import Mos, ResetSwitch

cell = ResetSwitch(
    "reset_switch_nmos",
    pmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
)
