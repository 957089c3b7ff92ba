* transmission_gate_sampler on-resistance from 0 to VDD at ss, -40 C, 1.08 V
* Run from this folder with the kit's .spiceinit beside the deck, after make.
* Another corner: change the .lib section, .temp and vdd below.
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.include ../../build/spice/transmission_gate_sampler.spice

* unit sweep scaled to VDD, B held 1 mV below A
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vunit unit 0 0
Ea a 0 unit 0 {vdd}
Vdelta a b 1m
X1 a b en enb vdd 0 transmission_gate_sampler

.control
set num_threads=1
dc Vunit 0.001 1 0.002
let ron = 1m / abs(i(Vdelta))
meas dc ron_max max ron
meas dc ron_min min ron
.endc
.end
