* Stand-in for neuron0 in tests: OUT falls at VIN_DOWN = 1.3611 V less 0.2987 V for each regenerated input that is high, so with all three low (t7) it never switches
.subckt neuron0 VIN_DOWN V14B V12B V34B RESET OUT VDD VSS
BGATE GATE VSS V = (4 * v(VIN_DOWN,VSS) + v(V14B,VSS) + v(V12B,VSS) + v(V34B,VSS)) / 7 - 0.0013 * (1 - v(RESET,VSS) / v(VDD,VSS))
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_DOWN,VSS) - 1.3611 + 0.2987 * (v(V14B,VSS) + v(V12B,VSS) + v(V34B,VSS)) / v(VDD,VSS)) / 0.001))
.ends neuron0
