from dendrite import LogicGate, Mos

# the series pmos are drawn wider, to keep the rising edge near the inverter's
cell = LogicGate(
    "logic_nor2",
    function="nor2",
    nmos=Mos("sg13_lv_nmos", w=0.30, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=0.90, l=0.13),
)
