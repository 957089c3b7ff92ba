* neuron0 in the form Magic extracts it, written by hand for the reader's tests
.subckt neuron0 VIN_DOWN V14B V12B V34B RESET OUT VDD VSS
X0 VSS VSS cap_cmim l=5.8u w=5.8u
X1 gate VIN_DOWN cap_cmim l=5.8u w=5.8u
X2 gate VIN_DOWN cap_cmim l=5.8u w=5.8u
X3 VIN_DOWN gate cap_cmim l=5.8u w=5.8u
X4 gate VIN_DOWN cap_cmim l=5.8u w=5.8u
X5 gate V14B cap_cmim l=5.8u w=5.8u
X6 V12B gate cap_cmim l=5.8u w=5.8u
X7 gate V34B cap_cmim l=5.8u w=5.8u
X8 VDD gate OUT VDD sg13_lv_pmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=0.13u pre_layout=0
X9 VSS gate OUT VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X10 gate RESET VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X11 VSS VSS cap_cmim l=5.8u w=5.8u
Cw0 gate VIN_DOWN 2.7e-15
Cw1 V14B gate 8e-16
Cw2 gate V12B 6.5e-16
Cw3 gate V34B 0.66f
Cw4 gate VSS 7e-15
Cw5 VSS gate 2.5e-15
Cw6 gate VDD 3e-16
Cw7 OUT gate 1.3e-16
Cw8 gate RESET 4e-17
Cw9 VIN_DOWN V14B 3e-15
Cw10 OUT VSS 1.1e-15
.ends neuron0
