* stage_threshold: input thresholds of the inverter 1/4 and 3/4 stages after a refresh, at 2 MS/s

* supply and phases
* A conversion is 250 ns of refresh and 250 ns of evaluation. RESETB rises at
* 250 ns, and SAMPLE and the inputs move 2 ns later.
VDD vdd 0 {vdd}
VSS vss 0 0
VRESETB resetb 0 PWL(0 0 250n 0 250.1n {vdd})
VSAMPLE sample 0 PWL(0 0 252n 0 252.1n {vdd})

* inputs under test
* Each input is its code over 65536 of VDD. The bisection works on whole codes,
* because $& hands alterparam only six digits of a vector.
.param quarter_code=0 three_quarter_code=0
VQUARTER_UNIT quarter_unit 0 PWL(0 1 252n 1 252.1n {quarter_code / 65536})
VTHREE_QUARTER_UNIT three_quarter_unit 0 PWL(0 1 252n 1 252.1n {three_quarter_code / 65536})
EQUARTER vin_quarter 0 quarter_unit 0 {vdd}
ETHREE_QUARTER vin_three_quarter 0 three_quarter_unit 0 {vdd}

* stages
XQUARTER vin_quarter resetb out_quarter vdd vss quarter_inverter
XTHREE_QUARTER vin_three_quarter sample resetb out_three_quarter vdd vss three_quarter_inverter

.control
set num_threads=1

* results
* Every vector that outlives a run is made here, in the constant plot, because
* a vector first made after a transient stays in that run's plot.
let codes = 65536
let steps = 16
let last = 0
let supply = 0
let half = 0
let quarter_out_at_zero = 0
let quarter_out_at_vdd = 0
let quarter_release = 0
let quarter_bracketed = 0
let quarter_below = 0
let quarter_above = codes
let quarter_middle = 0
let three_quarter_out_at_zero = 0
let three_quarter_out_at_vdd = 0
let three_quarter_release = 0
let three_quarter_bracketed = 0
let three_quarter_below = 0
let three_quarter_above = codes
let three_quarter_middle = 0

* bracket at 0 V and at VDD
alterparam quarter_code = 0
alterparam three_quarter_code = 0
reset
tran 0.1n 502n 0 0.5n
let last = length(time) - 1
let supply = v(vdd)[0]
let half = supply / 2
let quarter_out_at_zero = v(out_quarter)[last]
let three_quarter_out_at_zero = v(out_three_quarter)[last]

* release step, from just before RESETB rises to just before the inputs move
meas tran quarter_gate_parked find v(xquarter.gate) at=250n > /dev/null
meas tran quarter_gate_released find v(xquarter.gate) at=252n > /dev/null
meas tran three_quarter_gate_parked find v(xthree_quarter.gate) at=250n > /dev/null
meas tran three_quarter_gate_released find v(xthree_quarter.gate) at=252n > /dev/null
let quarter_release = 1000 * (quarter_gate_released - quarter_gate_parked)
let three_quarter_release = 1000 * (three_quarter_gate_released - three_quarter_gate_parked)

alterparam quarter_code = $&codes
alterparam three_quarter_code = $&codes
reset
tran 0.1n 502n 0 0.5n
let last = length(time) - 1
let quarter_out_at_vdd = v(out_quarter)[last]
let three_quarter_out_at_vdd = v(out_three_quarter)[last]
let quarter_bracketed = quarter_out_at_zero gt half and quarter_out_at_vdd lt half
let three_quarter_bracketed = three_quarter_out_at_zero gt half and three_quarter_out_at_vdd lt half

* bisection of both stages in the same runs
* A stage whose bracket failed keeps its whole range, which the post script refuses.
repeat $&steps
  let quarter_middle = (quarter_below + quarter_above) / 2
  let three_quarter_middle = (three_quarter_below + three_quarter_above) / 2
  alterparam quarter_code = $&quarter_middle
  alterparam three_quarter_code = $&three_quarter_middle
  reset
  tran 0.1n 502n 0 0.5n
  let last = length(time) - 1
  if quarter_bracketed
    if v(out_quarter)[last] gt half
      let quarter_below = quarter_middle
    else
      let quarter_above = quarter_middle
    end
  end
  if three_quarter_bracketed
    if v(out_three_quarter)[last] gt half
      let three_quarter_below = three_quarter_middle
    else
      let three_quarter_above = three_quarter_middle
    end
  end
end

* data for the post script
echo supply_v $&supply > stage_threshold.txt
echo codes $&codes >> stage_threshold.txt
echo quarter_out_at_zero_v $&quarter_out_at_zero >> stage_threshold.txt
echo quarter_out_at_vdd_v $&quarter_out_at_vdd >> stage_threshold.txt
echo quarter_below_code $&quarter_below >> stage_threshold.txt
echo quarter_above_code $&quarter_above >> stage_threshold.txt
echo quarter_release_mv $&quarter_release >> stage_threshold.txt
echo three_quarter_out_at_zero_v $&three_quarter_out_at_zero >> stage_threshold.txt
echo three_quarter_out_at_vdd_v $&three_quarter_out_at_vdd >> stage_threshold.txt
echo three_quarter_below_code $&three_quarter_below >> stage_threshold.txt
echo three_quarter_above_code $&three_quarter_above >> stage_threshold.txt
echo three_quarter_release_mv $&three_quarter_release >> stage_threshold.txt
.endc

.end
