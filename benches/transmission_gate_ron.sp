* transmission_gate_ron: on-resistance of the sampler over the input range

* supply and bias
* VUNIT runs from 0 to 1 and EMID scales it by {vdd}, because {vdd} is not
* expanded inside .control. A sits 5 mV above and B 5 mV below that level, so
* the ends of the sweep reach 5 mV past the rails.
VDD vdd 0 {vdd}
VSS vss 0 0
VUNIT unit 0 0
EMID mid 0 unit 0 {vdd}
VPLUS a mid 5m
VMINUS mid b 5m

* sampler, switched on
XSAMPLER a b vdd vss vdd vss transmission_gate_sampler

.control
set num_threads=1
dc VUNIT 0 1 0.001
let supply_mv = 1000 * v(vdd)[0]

* resistance from the mean of the currents at A and B
* Averaging the two cancels most of what A and B leak into the wells, since
* both sides leak about the same.
let current = -(i(vplus) + i(vminus)) / 2
let ron_kohm = 0.01 / current / 1000

* largest value and its place
meas dc ron_max_unit max_at ron_kohm > /dev/null
let ron_max_kohm = vecmax(ron_kohm)
let ron_max_at_mv = ron_max_unit * supply_mv
echo ron_max_kohm = $&ron_max_kohm
echo ron_max_at_mv = $&ron_max_at_mv
.endc

.end
