* inverter_buffer 10-90% edges on 50 fF at ss, 125 C, 1.08 V
* Run from this folder with the kit's .spiceinit beside the deck, after make.
* X2 is driven by a buffer as in the output stage, X3 straight from a 2 ns input edge.
.lib cornerMOSlv.lib mos_ss
.temp 125
.param vdd=1.08
.include ../../build/spice/inverter_buffer.spice

Vdd vdd 0 {vdd}
Vfast fast 0 pulse(0 {vdd} 1n 0.125n 0.125n 20n 40n)
Vslow slow 0 pulse(0 {vdd} 1n 2.5n 2.5n 20n 40n)
X1 fast mid vdd 0 inverter_buffer
X2 mid out vdd 0 inverter_buffer
Cl out 0 50f
X3 slow out_slow vdd 0 inverter_buffer
Cl_slow out_slow 0 50f

.control
set num_threads=1
tran 5p 45n
let out_n = v(out) / v(vdd)
let slow_n = v(out_slow) / v(vdd)
meas tran rise trig out_n val=0.1 rise=1 targ out_n val=0.9 rise=1
meas tran fall trig out_n val=0.9 fall=1 targ out_n val=0.1 fall=1
meas tran rise_slow_input trig slow_n val=0.1 rise=1 targ slow_n val=0.9 rise=1
meas tran fall_slow_input trig slow_n val=0.9 fall=1 targ slow_n val=0.1 fall=1
.endc
.end
