* Stand-in for quarter_inverter in tests: OUT rises at VIN_UP = 0.2937 V, the wrong way, and GATE steps up by 0.0037 V when RESETB rises
.subckt quarter_inverter VIN_UP RESETB OUT VDD VSS
BGATE GATE VSS V = v(VDD,VSS) + 0.0037 * v(RESETB,VSS) / v(VDD,VSS) - 2 / 3 * v(VDD,VIN_UP)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 + tanh((v(VIN_UP,VSS) - 0.2937) / 0.001))
.ends quarter_inverter
