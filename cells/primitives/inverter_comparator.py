from dendrite import Inverter, Mos

cell = Inverter(
    "inverter_comparator",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.82, l=0.13),
    vm=0.634,
)
