* Hand-written expected netlist of tests/cases/descriptions/transmission_gate_example.py
.subckt transmission_gate_example A B EN ENB VDD VSS
XMN0 A EN B VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMP0 A ENB B VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends transmission_gate_example
