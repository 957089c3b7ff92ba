* Hand-written expected netlist of tests/cases/descriptions/inverter_example.py
.subckt inverter_example A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN1 Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP0 Y A VDD VDD sg13_lv_pmos w=0.46u l=0.15u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.46u l=0.15u ng=1
.ends inverter_example
