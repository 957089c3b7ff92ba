from dendrite import Inverter, Mos

cell = Inverter(
    "width_at_minimum",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.45, l=0.13),
)
