from dendrite import Inverter, Mos

cell = Inverter(
    "inverter_buffer",
    nmos=Mos("sg13_lv_nmos", w=1.0, l=0.13, fingers=2),
    pmos=Mos("sg13_lv_pmos", w=2.0, l=0.13, fingers=2),
)
