from dendrite import Inverter, Mos

cell = Inverter(
    "inverter_three_fingers",
    nmos=Mos("sg13_lv_nmos", w=0.90, l=0.13, fingers=3),
    pmos=Mos("sg13_lv_pmos", w=1.80, l=0.13, fingers=3),
)
