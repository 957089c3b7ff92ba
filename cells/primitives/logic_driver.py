from dendrite import LogicGate, Mos

# three inverter fingers, for a phase that runs across the converter
cell = LogicGate(
    "logic_driver",
    function="inverter",
    nmos=Mos("sg13_lv_nmos", w=0.90, l=0.13, fingers=3),
    pmos=Mos("sg13_lv_pmos", w=1.80, l=0.13, fingers=3),
)
