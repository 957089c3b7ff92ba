from dendrite import Inverter, Mos

cell = Inverter(
    "inverter_neuron0",
    nmos=Mos("sg13_lv_nmos", w=0.30, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.29, l=0.13),
    vm=0.579,
)
