* inverter_dc: switching point and peak gain of the three inverters

* supply and input
* The sweep runs over VUNIT from 0 to 1 and EIN scales it by {vdd}, because
* {vdd} is not expanded inside .control.
VDD vdd 0 {vdd}
VSS vss 0 0
VUNIT unit 0 0
EIN a 0 unit 0 {vdd}

* inverters, unloaded
XCOMPARATOR a y_comparator vdd vss inverter_comparator
XNEURON a y_neuron vdd vss inverter_neuron
XBUFFER a y_buffer vdd vss inverter_buffer

.control
dc VUNIT 0 1 0.00025
let supply_mv = 1000 * v(vdd)[0]
let last = length(v(a)) - 1
let run = v(a)[1,last] - v(a)[0,last - 1]

* switching point, its distance from VDD/2, peak gain
* The measure's own printout is dropped so that only the named figures reach
* signoff. A missing crossing still ends the run with an error. The gain is
* taken between neighbouring points, because deriv overshoots at a sharp bend.
foreach cell comparator neuron buffer
  meas dc vm_unit when v(y_$cell)=v(a) > /dev/null
  let vm_mv = vm_unit * supply_mv
  let vm_error_mv = vm_mv - supply_mv / 2
  let rise = v(y_$cell)[1,last] - v(y_$cell)[0,last - 1]
  let gain = vecmax(abs(rise / run))
  echo {$cell}_vm_mv = $&vm_mv
  echo {$cell}_vm_error_mv = $&vm_error_mv
  echo {$cell}_gain = $&gain
end
.endc

.end
