from dendrite import Inverter, Mos

widths = {"nmos": 0.15}

cell = Inverter(
    "raises_on_load",
    nmos=Mos("sg13_lv_nmos", w=widths["nmos"], l=0.13),
    pmos=Mos("sg13_lv_pmos", w=widths["pmos"], l=0.13),
)
