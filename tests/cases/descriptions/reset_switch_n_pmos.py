from dendrite import Mos, NmosResetSwitch

cell = NmosResetSwitch(
    "reset_switch_n_pmos",
    nmos=Mos("sg13_lv_pmos", w=0.15, l=0.13),
)
