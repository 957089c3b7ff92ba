from dendrite import Mos, NmosResetSwitch

# minimum, for a small release step on the gate and little leakage while it floats
cell = NmosResetSwitch(
    "reset_switch_n",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
)
