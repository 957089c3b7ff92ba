from dendrite import Inverter, Mos

cell = Inverter(
    "unknown_device",
    nmos=Mos("sg13_lv_nfet", w=0.15, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.45, l=0.13),
)
