* logic_nor2 stand-in that has lost the devices of input B, so Y is the inverse of A
.subckt logic_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA Y A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
.ends logic_nor2
