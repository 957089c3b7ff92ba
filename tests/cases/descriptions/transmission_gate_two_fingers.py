from dendrite import Mos, TransmissionGate

cell = TransmissionGate(
    "transmission_gate_two_fingers",
    nmos=Mos("sg13_lv_nmos", w=2.0, l=0.13, fingers=2),
    pmos=Mos("sg13_lv_pmos", w=2.0, l=0.13, fingers=2),
)
