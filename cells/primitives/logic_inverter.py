from dendrite import LogicGate, Mos

cell = LogicGate(
    "logic_inverter",
    function="inverter",
    nmos=Mos("sg13_lv_nmos", w=0.30, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.60, l=0.13),
)
