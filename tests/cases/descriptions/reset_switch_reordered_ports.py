from dendrite import Mos, ResetSwitch

cell = ResetSwitch(
    "reset_switch_reordered_ports",
    port_order=("D", "RESETB", "VDD"),
    pmos=Mos("sg13_lv_pmos", w=0.15, l=0.13),
)
