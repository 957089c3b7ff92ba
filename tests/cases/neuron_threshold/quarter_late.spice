* Stand-in for quarter_inverter in tests: OUT falls at VIN_UP = 0.3075 V, GATE steps down by 2.3 mV when RESETB rises, and it is kicked 9 mV down, away from VDD, from 502.5 to 503.9 ns
.subckt quarter_inverter VIN_UP RESETB OUT VDD VSS
VKICK KICK VSS PWL(0 0 502.5n 0 502.6n -0.009 503.8n -0.009 503.9n 0)
BGATE GATE VSS V = v(VDD,VSS) - 0.0023 * v(RESETB,VSS) / v(VDD,VSS) - 2 / 3 * v(VDD,VIN_UP) + v(KICK,VSS)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_UP,VSS) - 0.3075) / 0.001))
.ends quarter_inverter
