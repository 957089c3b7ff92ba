from dendrite import Mos, TransmissionGate

cell = TransmissionGate(
    "transmission_gate_missing_enable",
    port_order=("A", "B", "EN", "VDD", "VSS"),
    nmos=Mos("sg13_lv_nmos", w=1.0, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=2.0, l=0.13),
)
