from dendrite import LogicGate, Mos

# six wide fingers, for the reset phases, whose edges set the gates' release step
cell = LogicGate(
    "logic_driver_strong",
    function="inverter",
    nmos=Mos("sg13_lv_nmos", w=3.00, l=0.13, fingers=6),
    pmos=Mos("sg13_lv_pmos", w=6.00, l=0.13, fingers=6),
)
