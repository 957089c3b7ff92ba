* clock_phases: crossing times and edges of every phase on both clock edges, into the blocks that each phase drives

* supply and clock
* CLK comes from a logic_inverter fed with 50 ps edges, so it rises at about
* 2 ns and falls 20 ns later.
VDD vdd 0 {vdd}
VSS vss 0 0
VCLOCK_IN clock_in 0 PWL(0 {vdd} 2n {vdd} 2.05n 0 22n 0 22.05n {vdd})
XCLOCK_DRIVER clock_in clk vdd vss logic_inverter

* phases
XPHASES clk latch sample sampleb resetb reset vdd vss clock_phases

* stages, parked
* The inputs sit at their refresh rails (VIN_UP at VDD, VIN_DOWN and the
* regenerated inputs at ground). The reference of the inverter 3/4 is the
* block's own, driven from SAMPLE.
XQUARTER vdd resetb out_quarter vdd vss quarter_inverter
XTHREE_QUARTER vdd sample resetb out_three_quarter vdd vss three_quarter_inverter
XNEURON1 vss vss reset out_neuron1 vdd vss neuron1
XNEURON0 vss vss vss vss reset out_neuron0 vdd vss neuron0

* input samplers, not drawn yet
* The two samplers put 4 um of gate on each of SAMPLE and SAMPLEB. Each has a
* transmission gate (1.5 um nmos on SAMPLE, 1.5 um pmos on SAMPLEB) and a rail
* switch of about 1 um (a pmos to VDD on Vin_up, gated by SAMPLE, and an nmos
* to ground on Vin_down, gated by SAMPLEB). A 1.2 V ramp of the gate at tt puts
* 2.02 fC on a 1 um/0.13 um nmos and 1.71 fC on a pmos with the channel at the
* rail (tests/test_clock_phases.py runs it), 1.68 and 1.43 fF, so we take
* 1.7 fF per um: 4 um is 6.8 fF, rounded up to 7 fF.
CSAMPLE_SAMPLERS sample vss 7f
CSAMPLEB_SAMPLERS sampleb vss 7f

* output latches, not drawn yet
* Each of the three latches takes about 2 um of gate on LATCH (its pass gate,
* its clocked feedback and the inverter of its own LATCHB), 3.4 fF at
* 1.7 fF per um, so 10.2 fF, rounded up to 11 fF.
CLATCH_LATCHES latch vss 11f

* top wiring
* The converter's top adds about 100 um of Metal3 on each phase and on CLK.
* A 0.2 um line with one neighbour 0.4 um away takes about 0.15 fF per um in
* the kit's Magic extraction rules, so we allow 15 fF.
CCLK_ROUTE clk vss 15f
CLATCH_ROUTE latch vss 15f
CSAMPLE_ROUTE sample vss 15f
CSAMPLEB_ROUTE sampleb vss 15f
CRESETB_ROUTE resetb vss 15f
CRESET_ROUTE reset vss 15f

.control
set num_threads=1
tran 1p 40n 0 2p

let half = v(vdd)[0] / 2
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]

* rising edge of CLK, from 1 ns to 21 ns
meas tran clk_rise when v(clk)=$&half rise=1 from=1n to=21n > /dev/null
meas tran latch_rise when v(latch)=$&half rise=1 from=1n to=21n > /dev/null
meas tran sample_rise when v(sample)=$&half rise=1 from=1n to=21n > /dev/null
meas tran sampleb_fall when v(sampleb)=$&half fall=1 from=1n to=21n > /dev/null
meas tran resetb_rise when v(resetb)=$&half rise=1 from=1n to=21n > /dev/null
meas tran reset_fall when v(reset)=$&half fall=1 from=1n to=21n > /dev/null

* falling edge of CLK, from 21 ns to the end
meas tran clk_fall when v(clk)=$&half fall=1 from=21n to=40n > /dev/null
meas tran latch_fall when v(latch)=$&half fall=1 from=21n to=40n > /dev/null
meas tran sample_fall when v(sample)=$&half fall=1 from=21n to=40n > /dev/null
meas tran sampleb_rise when v(sampleb)=$&half rise=1 from=21n to=40n > /dev/null
meas tran resetb_fall when v(resetb)=$&half fall=1 from=21n to=40n > /dev/null
meas tran reset_rise when v(reset)=$&half rise=1 from=21n to=40n > /dev/null

* 10 to 90% edges of the resets
meas tran resetb_rise_edge trig v(resetb) val=$&low rise=1 targ v(resetb) val=$&high rise=1 > /dev/null
meas tran resetb_fall_edge trig v(resetb) val=$&high fall=1 targ v(resetb) val=$&low fall=1 > /dev/null
meas tran reset_rise_edge trig v(reset) val=$&low rise=1 targ v(reset) val=$&high rise=1 > /dev/null
meas tran reset_fall_edge trig v(reset) val=$&high fall=1 targ v(reset) val=$&low fall=1 > /dev/null

* data for the post script, in ps
* A measure that failed leaves its name alone on the line, which the post
* script refuses.
let clk_rise_ps = clk_rise * 1e12
let latch_rise_ps = latch_rise * 1e12
let sample_rise_ps = sample_rise * 1e12
let sampleb_fall_ps = sampleb_fall * 1e12
let resetb_rise_ps = resetb_rise * 1e12
let reset_fall_ps = reset_fall * 1e12
let clk_fall_ps = clk_fall * 1e12
let latch_fall_ps = latch_fall * 1e12
let sample_fall_ps = sample_fall * 1e12
let sampleb_rise_ps = sampleb_rise * 1e12
let resetb_fall_ps = resetb_fall * 1e12
let reset_rise_ps = reset_rise * 1e12
let resetb_rise_edge_ps = resetb_rise_edge * 1e12
let resetb_fall_edge_ps = resetb_fall_edge * 1e12
let reset_rise_edge_ps = reset_rise_edge * 1e12
let reset_fall_edge_ps = reset_fall_edge * 1e12
echo clk_rise_ps $&clk_rise_ps > clock_phases.txt
echo latch_rise_ps $&latch_rise_ps >> clock_phases.txt
echo sample_rise_ps $&sample_rise_ps >> clock_phases.txt
echo sampleb_fall_ps $&sampleb_fall_ps >> clock_phases.txt
echo resetb_rise_ps $&resetb_rise_ps >> clock_phases.txt
echo reset_fall_ps $&reset_fall_ps >> clock_phases.txt
echo clk_fall_ps $&clk_fall_ps >> clock_phases.txt
echo latch_fall_ps $&latch_fall_ps >> clock_phases.txt
echo sample_fall_ps $&sample_fall_ps >> clock_phases.txt
echo sampleb_rise_ps $&sampleb_rise_ps >> clock_phases.txt
echo resetb_fall_ps $&resetb_fall_ps >> clock_phases.txt
echo reset_rise_ps $&reset_rise_ps >> clock_phases.txt
echo resetb_rise_edge_ps $&resetb_rise_edge_ps >> clock_phases.txt
echo resetb_fall_edge_ps $&resetb_fall_edge_ps >> clock_phases.txt
echo reset_rise_edge_ps $&reset_rise_edge_ps >> clock_phases.txt
echo reset_fall_edge_ps $&reset_fall_edge_ps >> clock_phases.txt
.endc

.end
