* three_quarter_inverter as its description asks, written by hand: the ring is wiring, every other instance an X line
* ring (quarter_inverter_ring) is wiring, with no X line: its pins are on VSS, VDD
.subckt three_quarter_inverter VIN_UP SAMPLE RESETB OUT VDD VSS
Xarray GATE VIN_UP REFERENCE VSS cmim_array_2_1
Xdriver SAMPLE REFERENCE VDD VSS inverter_buffer
Xreset RESETB GATE VDD reset_switch_p
Xinverter GATE OUT VDD VSS inverter_comparator
.ends three_quarter_inverter
