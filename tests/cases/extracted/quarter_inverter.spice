* quarter_inverter in the form Magic extracts it, written by hand for the reader's tests
.subckt quarter_inverter VIN_UP RESETB OUT VDD VSS
X0 VSS VSS cap_cmim l=5.8u w=5.8u
X1 VDD gate OUT VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X2 gate VDD cap_cmim l=5.8u w=5.8u
X3 gate RESETB VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X4 gate VIN_UP cap_cmim l=5.8u w=5.8u
X5 VSS gate OUT VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X6 VIN_UP gate cap_cmim l=5.8u w=5.8u
Cw0 OUT RESETB 6e-17
Cw1 OUT gate 1e-16
Cw2 RESETB gate 2e-17
Cw3 VDD gate 1.2e-15
Cw4 gate VIN_UP 1.5e-15
Cw5 VSS gate 6e-15
Cw6 gate VSS 0.5f
Cw7 VDD VSS 9e-15
Cw8 gate gate 1e-15
.ends quarter_inverter
