* cmim_array_4_1_1_1 in the form Magic extracts it, written by hand for the reader's tests
.subckt cmim_array_4_1_1_1 TOP A B C D VSS
X0 VSS VSS cap_cmim l=5.8u w=5.8u
X1 TOP A cap_cmim l=5.8u w=5.8u
X2 TOP B cap_cmim l=5.8u w=5.8u
X3 TOP A cap_cmim l=5.8u w=5.8u
X4 TOP C cap_cmim l=5.8u w=5.8u
X5 TOP D cap_cmim l=5.8u w=5.8u
X6 TOP A cap_cmim l=5.8u w=5.8u
X7 TOP A cap_cmim l=5.8u w=5.8u
Cw0 A TOP 2.6e-15
Cw1 B TOP 7.5e-16
Cw2 C TOP 6.4e-16
Cw3 D TOP 6.4e-16
Cw4 TOP VSS 5.7e-15
Cw5 TOP untied_substrate 2.1e-15
Cw6 A B 3.3e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cmim_array_4_1_1_1
