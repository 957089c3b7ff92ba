* inverter_dc: switching point and peak gain of the five inverters

* supply and input
* The sweep runs over VUNIT from 0 to 1 and EIN scales it by {vdd}, because
* {vdd} is not expanded inside .control.
VDD vdd 0 {vdd}
VSS vss 0 0
VUNIT unit 0 0
EIN a 0 unit 0 {vdd}

* switching-point targets
* Each source gives VDD times the inverter's vm at tt over 1.2 V, rounded to six
* places, so that the target scales with the corner's supply as the converter's
* thresholds do.
ETARGET_COMPARATOR target_comparator 0 vdd 0 0.528333
ETARGET_HALF target_half 0 vdd 0 0.5
ETARGET_NEURON1 target_neuron1 0 vdd 0 0.473333
ETARGET_NEURON0 target_neuron0 0 vdd 0 0.4825
ETARGET_BUFFER target_buffer 0 vdd 0 0.5

* inverters, unloaded
XCOMPARATOR a y_comparator vdd vss inverter_comparator
XHALF a y_half vdd vss inverter_half
XNEURON1 a y_neuron1 vdd vss inverter_neuron1
XNEURON0 a y_neuron0 vdd vss inverter_neuron0
XBUFFER a y_buffer vdd vss inverter_buffer

.control
set num_threads=1
dc VUNIT 0 1 0.00025
let supply_mv = 1000 * v(vdd)[0]
let last = length(v(a)) - 1
let run = v(a)[1,last] - v(a)[0,last - 1]

* switching point, its distance from the target, peak gain
* The measure's own printout is dropped so that only the named figures reach
* signoff. A missing crossing still ends the run with an error. The gain is
* taken between neighbouring points, because deriv overshoots at a sharp bend.
foreach cell comparator half neuron1 neuron0 buffer
  meas dc vm_unit when v(y_$cell)=v(a) > /dev/null
  let vm_mv = vm_unit * supply_mv
  let target_mv = 1000 * v(target_$cell)[0]
  let vm_error_mv = vm_mv - target_mv
  let rise = v(y_$cell)[1,last] - v(y_$cell)[0,last - 1]
  let gain = vecmax(abs(rise / run))
  echo {$cell}_vm_mv = $&vm_mv
  echo {$cell}_vm_error_mv = $&vm_error_mv
  echo {$cell}_gain = $&gain
end
.endc

.end
