* Stand-in for neuron1 in tests: OUT rises at VIN_DOWN = 0.3162 V with V12B high and 0.9123 V with it low, the wrong way
.subckt neuron1 VIN_DOWN V12B RESET OUT VDD VSS
BGATE GATE VSS V = (2 * v(VIN_DOWN,VSS) + v(V12B,VSS)) / 3 - 0.0008 * (1 - v(RESET,VSS) / v(VDD,VSS))
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 + tanh((v(VIN_DOWN,VSS) - 0.9123 + 0.5961 * v(V12B,VSS) / v(VDD,VSS)) / 0.001))
.ends neuron1
