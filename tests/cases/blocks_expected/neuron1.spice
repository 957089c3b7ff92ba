* neuron1 as its description asks: the ring is wiring, every other instance an X line
* ring (neuron_ring) is wiring, with no X line: its pins are on VSS, VDD
.subckt neuron1 VIN_DOWN V12B RESET OUT VDD VSS
Xarray GATE VIN_DOWN V12B VSS cmim_array_2_1
Xreset RESET GATE VSS reset_switch_n
Xinverter GATE OUT VDD VSS inverter_neuron1
.ends neuron1
