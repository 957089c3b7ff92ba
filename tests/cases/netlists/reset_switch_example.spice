* Hand-written expected netlist of tests/cases/descriptions/reset_switch_example.py
.subckt reset_switch_example RESETB D VDD
XMP0 D RESETB VDD VDD sg13_lv_pmos w=0.3u l=0.15u ng=1
.ends reset_switch_example
