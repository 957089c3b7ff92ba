from dendrite import Inverter, Mos

cell = Inverter(
    "finger_under_minimum",
    nmos=Mos("sg13_lv_nmos", w=0.29, l=0.13, fingers=2),
    pmos=Mos("sg13_lv_pmos", w=0.90, l=0.13, fingers=2),
)
