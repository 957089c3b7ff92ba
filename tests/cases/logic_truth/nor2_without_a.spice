* logic_nor2 stand-in that has lost the devices of input A, so Y is the inverse of B
.subckt logic_nor2 A B Y VDD VSS
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPB Y B VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
.ends logic_nor2
