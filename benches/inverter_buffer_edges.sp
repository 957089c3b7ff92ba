* inverter_buffer_edges: output rise and fall of the buffer into 50 fF

* supply and input
* The output stage has two buffers in a row, so the buffer under test is
* driven by a second one (XDRIVER) to give it a realistic input edge.
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 PULSE(0 {vdd} 1n 100p 100p 5n 10n)
XDRIVER in a vdd vss inverter_buffer

* buffer and load
XBUFFER a y vdd vss inverter_buffer
CLOAD y vss 50f

.control
set num_threads=1
tran 1p 12n 0 2p
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* 10-90% edges
meas tran rise_s trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1 > /dev/null
meas tran fall_s trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1 > /dev/null
let buffer_rise_ns = rise_s * 1e9
let buffer_fall_ns = fall_s * 1e9
echo buffer_rise_ns = $&buffer_rise_ns
echo buffer_fall_ns = $&buffer_fall_ns
.endc

.end
