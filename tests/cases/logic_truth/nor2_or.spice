* logic_nor2 stand-in that computes OR: the NOR2's devices followed by an inverter
.subckt logic_nor2 A B Y VDD VSS
XMNA NOR A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMNB NOR B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPA SERIES A VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMPB NOR B SERIES VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMN Y NOR VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP Y NOR VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends logic_nor2
