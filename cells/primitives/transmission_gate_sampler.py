from dendrite import Mos, TransmissionGate

cell = TransmissionGate(
    "transmission_gate_sampler",
    nmos=Mos("sg13_lv_nmos", w=1.5, l=0.13),
    pmos=Mos("sg13_lv_pmos", w=1.5, l=0.13),
)
