from dendrite import Inverter, Mos

cell = Inverter(
    "inverter_example",
    nmos=Mos("sg13_lv_nmos", w=0.30, l=0.13, fingers=2),
    pmos=Mos("sg13_lv_pmos", w=0.92, l=0.15, fingers=2),
)
