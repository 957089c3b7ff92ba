* logic_delay: delay and edges of the delay cell into the load of FIRST in clock_phases

* supply and input
* A logic_inverter gives the cell a gate's edge. The input pulse is long enough
* for the slowest corner's output to settle before the next edge.
VDD vdd 0 {vdd}
VSS vss 0 0
VIN in 0 PULSE(0 {vdd} 1n 20p 20p 10n 20n)
XDRIVER in a vdd vss logic_inverter

* delay cell and its load
* FIRST feeds the SAMPLE driver and the next delay cell, and each of those feeds
* its own next cell as in the block, so that their gates see their own output swing.
XDELAY a y vdd vss logic_delay
XSAMPLE y sample vdd vss logic_driver
XSAMPLEB sample sampleb vdd vss logic_driver
XSECOND_A y second_half vdd vss logic_delay
XSECOND_B second_half second vdd vss logic_delay

.control
set num_threads=1
tran 1p 21n 0 5p
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* 50% to 50% delays, the input falling for the output's rise
meas tran rise_s trig v(a) val=$&half fall=1 targ v(y) val=$&half rise=1 > /dev/null
meas tran fall_s trig v(a) val=$&half rise=1 targ v(y) val=$&half fall=1 > /dev/null

* 10-90% output edges
meas tran rise_edge_s trig v(y) val=$&low rise=1 targ v(y) val=$&high rise=1 > /dev/null
meas tran fall_edge_s trig v(y) val=$&high fall=1 targ v(y) val=$&low fall=1 > /dev/null

let delay_rise_ps = rise_s * 1e12
let delay_fall_ps = fall_s * 1e12
let delay_rise_edge_ps = rise_edge_s * 1e12
let delay_fall_edge_ps = fall_edge_s * 1e12
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo delay_rise_edge_ps = $&delay_rise_edge_ps
echo delay_fall_edge_ps = $&delay_fall_edge_ps
.endc

.end
