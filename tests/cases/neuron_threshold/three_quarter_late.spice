* Stand-in for three_quarter_inverter in tests: OUT falls at VIN_UP = 0.9004 V, GATE steps down by 5.1 mV when RESETB rises, and it is kicked 8 mV down, away from VDD, from 502.5 to 503.9 ns
.subckt three_quarter_inverter VIN_UP SAMPLE RESETB OUT VDD VSS
VKICK KICK VSS PWL(0 0 502.5n 0 502.6n -0.008 503.8n -0.008 503.9n 0)
BGATE GATE VSS V = v(VDD,VSS) - 0.0051 * v(RESETB,VSS) / v(VDD,VSS) - 2 / 3 * v(VDD,VIN_UP) - 1 / 3 * v(SAMPLE,VSS) + v(KICK,VSS)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_UP,VSS) - 0.9004) / 0.001))
.ends three_quarter_inverter
