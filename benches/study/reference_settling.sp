* three_quarter_inverter reference driver (inverter_buffer) settling at ss, 125 C, 1.08 V
* Run from this folder with the kit's .spiceinit copied beside the deck, after make extracted:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b reference_settling.sp
* Xlumped drives 70 fF to ground: the B unit (51.4 fF, though it really sits in series with the gate
* side) and the 15.1 fF that the extraction gives the reference net, rounded up. Xstage is the
* extracted block, reset released at 4 ns, sampling 0.9 V from 5 ns. SAMPLE rises at 5 ns and falls
* at 255 ns with 100 ps edges. Each delay runs from SAMPLE at half VDD until the reference is
* within 1 mV of its rail, or has made 90% of its swing.
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.param vdd=1.08
.include ../../build/spice/inverter_buffer.spice
.include ../../build/extracted/three_quarter_inverter.spice

Vdd vdd 0 {vdd}
Vsample sample 0 pulse(0 {vdd} 5n 0.1n 0.1n 250n 500n)
Vresetb resetb 0 pulse(0 {vdd} 4n 0.1n 0.1n 252n 500n)
Vin vin 0 pulse({vdd} 0.9 5n 0.1n 0.1n 250n 500n)

* lumped load
Xlumped sample reference vdd 0 inverter_buffer
Cload reference 0 70f

* extracted stage
Xstage vin sample resetb out vdd 0 three_quarter_inverter

.control
set num_threads=1
tran 1p 300n 0 10p
meas tran fall_s trig v(sample) val=0.54 rise=1 targ v(reference) val=1m fall=1
meas tran rise_s trig v(sample) val=0.54 fall=1 targ v(reference) val=1.079 rise=1
meas tran fall_90_s trig v(sample) val=0.54 rise=1 targ v(reference) val=0.108 fall=1
meas tran rise_90_s trig v(sample) val=0.54 fall=1 targ v(reference) val=0.972 rise=1
meas tran stage_fall_s trig v(sample) val=0.54 rise=1 targ v(xstage.reference) val=1m fall=1
meas tran stage_rise_s trig v(sample) val=0.54 fall=1 targ v(xstage.reference) val=1.079 rise=1
meas tran gate_7n find v(xstage.gate) at=7n
meas tran gate_250n find v(xstage.gate) at=250n
let fall_1mv_ns = fall_s * 1e9
let rise_1mv_ns = rise_s * 1e9
let fall_90_ns = fall_90_s * 1e9
let rise_90_ns = rise_90_s * 1e9
let stage_fall_1mv_ns = stage_fall_s * 1e9
let stage_rise_1mv_ns = stage_rise_s * 1e9
let gate_move_7n_to_250n_mv = (gate_250n - gate_7n) * 1e3
echo fall_1mv_ns = $&fall_1mv_ns
echo rise_1mv_ns = $&rise_1mv_ns
echo fall_90_ns = $&fall_90_ns
echo rise_90_ns = $&rise_90_ns
echo stage_fall_1mv_ns = $&stage_fall_1mv_ns
echo stage_rise_1mv_ns = $&stage_rise_1mv_ns
echo gate_move_7n_to_250n_mv = $&gate_move_7n_to_250n_mv
.endc
.end
