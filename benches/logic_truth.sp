* logic_truth: truth tables of the logic leaves, read at mid-rail

* supply and input levels
VDD vdd 0 {vdd}
VSS vss 0 0
VLOW low 0 0
VHIGH high 0 {vdd}

* one unloaded instance for each row, its output named after its inputs
XINVERTER_0 low inverter_0 vdd vss logic_inverter
XINVERTER_1 high inverter_1 vdd vss logic_inverter
XDRIVER_0 low driver_0 vdd vss logic_driver
XDRIVER_1 high driver_1 vdd vss logic_driver
XSTRONG_0 low strong_0 vdd vss logic_driver_strong
XSTRONG_1 high strong_1 vdd vss logic_driver_strong
XDELAY_0 low delay_0 vdd vss logic_delay
XDELAY_1 high delay_1 vdd vss logic_delay
XNOR2_00 low low nor2_00 vdd vss logic_nor2
XNOR2_01 low high nor2_01 vdd vss logic_nor2
XNOR2_10 high low nor2_10 vdd vss logic_nor2
XNOR2_11 high high nor2_11 vdd vss logic_nor2

.control
set num_threads=1
op
let half = v(vdd) / 2

* distance of each output from mid-rail in mV, positive toward its right level
foreach leaf inverter driver strong delay
  let {$leaf}_margin = vector(2)
  let {$leaf}_margin[0] = 1000 * (v({$leaf}_0) - half)
  let {$leaf}_margin[1] = 1000 * (half - v({$leaf}_1))
end
let nor2_margin = vector(4)
let nor2_margin[0] = 1000 * (v(nor2_00) - half)
let nor2_margin[1] = 1000 * (half - v(nor2_01))
let nor2_margin[2] = 1000 * (half - v(nor2_10))
let nor2_margin[3] = 1000 * (half - v(nor2_11))

* wrong entries and the weakest level of each leaf
* ngspice has no sum, so the count is the mean times the length, rounded.
foreach leaf inverter driver strong delay nor2
  let errors = floor(length({$leaf}_margin) * mean({$leaf}_margin le 0) + 0.5)
  let weakest = vecmin({$leaf}_margin)
  echo {$leaf}_truth_errors = $&errors
  echo {$leaf}_truth_margin_mv = $&weakest
end
.endc

.end
