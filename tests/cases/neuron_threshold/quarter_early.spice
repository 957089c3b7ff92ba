* Stand-in for quarter_inverter in tests: OUT falls at VIN_UP = 0.2937 V, GATE steps up by 3.7 mV when RESETB rises, and it is kicked 40 mV above VDD at 300 ns and 12 mV above it from 502.5 to 503.9 ns
.subckt quarter_inverter VIN_UP RESETB OUT VDD VSS
VKICK KICK VSS PWL(0 0 300n 0 300.1n 0.04 301n 0.04 301.1n 0 502.5n 0 502.6n 0.012 503.8n 0.012 503.9n 0)
BGATE GATE VSS V = v(VDD,VSS) + 0.0037 * v(RESETB,VSS) / v(VDD,VSS) - 2 / 3 * v(VDD,VIN_UP) + v(KICK,VSS)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_UP,VSS) - 0.2937) / 0.001))
.ends quarter_inverter
