* Stand-in for three_quarter_inverter in tests: OUT falls at VIN_UP = 0.2937 V, and GATE steps up by 0.0014 V when RESETB rises
.subckt three_quarter_inverter VIN_UP SAMPLE RESETB OUT VDD VSS
BGATE GATE VSS V = v(VDD,VSS) + 0.0014 * v(RESETB,VSS) / v(VDD,VSS) - 2 / 3 * v(VDD,VIN_UP) - 1 / 3 * v(SAMPLE,VSS)
BOUT OUT VSS V = v(VDD,VSS) / 2 * (1 - tanh((v(VIN_UP,VSS) - 0.2937) / 0.001))
.ends three_quarter_inverter
