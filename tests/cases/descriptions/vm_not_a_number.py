from dendrite import Inverter, Mos

cell = Inverter(
    "vm_not_a_number",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.44, l=0.13),
    vm='0.6',
)
