* Stand-in for neuron1 in tests: OUT falls at VIN_DOWN = 0.3162 V with V12B high and 0.9123 V with it low, GATE steps by -0.8 mV when RESET falls, and it is kicked 50 mV below ground at 300 ns and 20 mV below it from 502.5 to 503.9 ns
.subckt neuron1 VIN_DOWN V12B RESET OUT VDD VSS
VKICK KICK VSS PWL(0 0 300n 0 300.1n -0.05 301n -0.05 301.1n 0 502.5n 0 502.6n -0.02 503.8n -0.02 503.9n 0)
BGATE GATE VSS V = (2 * v(VIN_DOWN,VSS) + v(V12B,VSS)) / 3 - 0.0008 * (1 - v(RESET,VSS) / v(VDD,VSS)) + v(KICK,VSS)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_DOWN,VSS) - 0.9123 + 0.5961 * v(V12B,VSS) / v(VDD,VSS)) / 0.001))
.ends neuron1
