* transmission_gate_sampler settling on 300 fF at ss, -40 C, 1.08 V
* Run from this folder with the kit's .spiceinit beside the deck, after make.
* Every step is followed by 250 ns and the error is printed in mV: full-scale rise and fall,
* then 0 to VDD/2 and VDD to VDD/2, which end where the on-resistance is largest.
.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.include ../../build/spice/transmission_gate_sampler.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vunit unit 0 pwl(0 0 10n 0 10.01n 1 410n 1 410.01n 0 810n 0 810.01n 0.5 1210n 0.5 1210.01n 1 1610n 1 1610.01n 0.5)
Ea a 0 unit 0 {vdd}
X1 a b en enb vdd 0 transmission_gate_sampler
Cs b 0 300f

.control
set num_threads=1
tran 0.1n 1870n 0 0.5n
meas tran rise_b find v(b) at=260n
meas tran fall_b find v(b) at=660n
meas tran half_up_b find v(b) at=1060n
meas tran half_down_b find v(b) at=1860n
meas tran supply find v(vdd) at=0
let rise_error_mv = 1000 * (supply - rise_b)
let fall_error_mv = 1000 * fall_b
let half_up_error_mv = 1000 * (supply / 2 - half_up_b)
let half_down_error_mv = 1000 * (half_down_b - supply / 2)
print rise_error_mv fall_error_mv half_up_error_mv half_down_error_mv
.endc
.end
