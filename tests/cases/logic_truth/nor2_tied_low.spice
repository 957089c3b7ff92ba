* logic_nor2 stand-in whose output is tied to VSS
.subckt logic_nor2 A B Y VDD VSS
XMNA Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA SERIES A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMPB Y B SERIES VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
VTIE Y VSS 0
.ends logic_nor2
