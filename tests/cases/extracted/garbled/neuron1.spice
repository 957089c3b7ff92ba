* neuron1 with a capacitor that has no value, written by hand for the reader's tests
.subckt neuron1 VIN_DOWN V12B RESET OUT VDD VSS
X0 VSS VSS cap_cmim l=5.8u w=5.8u
X1 VDD GATE OUT VDD sg13_lv_pmos ad=0.1258p pd=1.42u as=0.1258p ps=1.42u w=0.37u l=0.13u pre_layout=0
X2 GATE V12B cap_cmim l=5.8u w=5.8u
X3 GATE RESET VSS VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 GATE VIN_DOWN cap_cmim l=5.8u w=5.8u
X5 VSS GATE OUT VSS sg13_lv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 VIN_DOWN GATE cap_cmim l=5.8u w=5.8u
X7 VSS VSS cap_cmim l=5.8u w=5.8u
Cw0 OUT RESET 5e-17
Cw1 OUT GATE 1.2e-16
Cw2 RESET GATE 3e-17
Cw3 VDD GATE 4e-16
Cw4 GATE VIN_DOWN 1.5e-15
Cw5 GATE V12B
Cw6 VSS GATE 5e-15
Cw7 GATE VSS 1.5f
Cw8 VDD VSS 9e-15
Cw9 VIN_DOWN V12B 2e-15
Cw10 GATE GATE 1e-15
.ends neuron1
