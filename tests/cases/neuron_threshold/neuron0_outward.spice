* Stand-in for neuron0 in tests: OUT falls at VIN_DOWN = 1.0611 V less 0.2987 V for each regenerated input that is high, GATE steps by -1.3 mV when RESET falls, and it is kicked 35 mV below ground from 502.5 to 503.9 ns
.subckt neuron0 VIN_DOWN V14B V12B V34B RESET OUT VDD VSS
VKICK KICK VSS PWL(0 0 502.5n 0 502.6n -0.035 503.8n -0.035 503.9n 0)
BGATE GATE VSS V = (4 * v(VIN_DOWN,VSS) + v(V14B,VSS) + v(V12B,VSS) + v(V34B,VSS)) / 7 - 0.0013 * (1 - v(RESET,VSS) / v(VDD,VSS)) + v(KICK,VSS)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_DOWN,VSS) - 1.0611 + 0.2987 * (v(V14B,VSS) + v(V12B,VSS) + v(V34B,VSS)) / v(VDD,VSS)) / 0.001))
.ends neuron0
