* cmim_array_2_1 in the form Magic extracts it, written by hand for the reader's tests
.subckt cmim_array_2_1 TOP A B VSS
X0 VSS VSS cap_cmim l=5.8u w=5.8u
X1 TOP A cap_cmim l=5.8u w=5.8u
X2 TOP B cap_cmim l=5.8u w=5.8u
X3 TOP A cap_cmim l=5.8u w=5.8u
Cw0 A TOP 1.4e-15
Cw1 B TOP 6e-16
Cw2 TOP VSS 3.3e-15
Cw3 TOP untied_substrate 7e-16
Cw4 A VSS 7e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cmim_array_2_1
