from dendrite import Mos, NmosResetSwitch

cell = NmosResetSwitch(
    "reset_switch_n_reordered_ports",
    nmos=Mos("sg13_lv_nmos", w=0.15, l=0.13),
    port_order=("D", "RESET", "VSS"),
)
