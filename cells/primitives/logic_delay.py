from dendrite import LogicGate, Mos

# long channels set the delay by device size alone, with no capacitor
cell = LogicGate(
    "logic_delay",
    function="inverter",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.80),
    pmos=Mos("sg13_lv_pmos", w=0.30, l=0.80),
)
