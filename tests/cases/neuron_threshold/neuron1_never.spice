* Stand-in for neuron1 in tests: OUT falls at VIN_DOWN = 1.5 V for either V12B, above every supply, so it never switches
.subckt neuron1 VIN_DOWN V12B RESET OUT VDD VSS
BGATE GATE VSS V = (2 * v(VIN_DOWN,VSS) + v(V12B,VSS)) / 3 - 0.0008 * (1 - v(RESET,VSS) / v(VDD,VSS))
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_DOWN,VSS) - 1.5) / 0.001))
.ends neuron1
