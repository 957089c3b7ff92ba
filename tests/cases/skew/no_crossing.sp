* comparator inverter swept only to 0.3 V, so neither output crosses its input
.lib cornerMOSlv.lib mos_fs
.temp 125
Vdd vdd 0 1.32
Vin a 0 0

* drawn
XN1 y_drawn a 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XP1 y_drawn a vdd vdd sg13_lv_pmos w=0.82u l=0.13u ng=1

* L = 0.26 um, pmos resized for the drawn VM at tt
XN2 y_long a 0 0 sg13_lv_nmos w=0.15u l=0.26u ng=1
XP2 y_long a vdd vdd sg13_lv_pmos w=1.48u l=0.26u ng=1

.dc Vin 0 0.3 0.5m
.meas dc vm_drawn when v(y_drawn)=v(a)
.meas dc vm_long when v(y_long)=v(a)

.control
set num_threads=1
.endc
.end
