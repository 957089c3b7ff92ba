* neuron0 as its description asks: the ring is wiring, every other instance an X line
* ring (neuron_ring) is wiring, with no X line: its pins are on VSS, VDD
.subckt neuron0 VIN_DOWN V14B V12B V34B RESET OUT VDD VSS
Xarray GATE VIN_DOWN V14B V12B V34B VSS cmim_array_4_1_1_1
Xreset RESET GATE VSS reset_switch_n
Xinverter GATE OUT VDD VSS inverter_neuron0
.ends neuron0
