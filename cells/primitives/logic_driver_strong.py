from dendrite import LogicGate, Mos

# five wide fingers, for the reset phases, whose edges set the gates' release step
cell = LogicGate(
    "logic_driver_strong",
    function="inverter",
    nmos=Mos("sg13_lv_nmos", w=2.50, l=0.13, fingers=5),
    pmos=Mos("sg13_lv_pmos", w=5.00, l=0.13, fingers=5),
)
