from dendrite import Inverter, Mos

cell = Inverter(
    "missing_pmos",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
)
