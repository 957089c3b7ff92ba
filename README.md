# dendrite-cells

dendrite-cells is a Python library of layout primitives for the IHP SG13G2 process at 1.2 V, and of the two blocks that our sensor node builds from them. adc3 is the capacitively coupled 3-bit neuron-MOS converter ported to CMOS, and sram8x8 is a sample buffer of 8 words by 8 bits in our own 6T bitcell. Both are parked for most of each sampling period, so wake-up and parked current matter as much as accuracy.

Every cell is described once, in Python. The description gives the devices, their sizes and finger counts, the ports, and for an inverter the switching point it is sized for. Jinja2 turns it into a SPICE subcircuit, Python turns it into a Magic Tcl script, and Magic draws the transistors with the kit's device generators, paints our own wiring, ties and labels, and writes the GDS and LEF.

## Setting up and testing

A fresh machine needs two commands, run from the top of the repository:

| Command | What it does |
|---|---|
| `make` | creates `.venv`, installs the Python packages that the library imports (Jinja2, NumPy, the klayout module, pytest), and builds every view of every cell into `build/` |
| `make check` | writes the extracted netlists (`make extracted`), runs pytest, the ring-closure check on every built ring and on every block that holds a ring, the common-centroid check on every array, the latch-up and wide-metal checks on every built GDS, then `signoff run` on each configuration, and prints `signoff/pending` |

`.ci/run` does the same on a clean clone and fails when any of it fails.

| View | Written by | Where |
|---|---|---|
| SPICE subcircuit | `make` (Jinja2) | `build/spice/`, copied to `views/spice/` by `make views` |
| Magic Tcl, GDS and LEF | `make` (dendrite.magic, then Magic) | `build/tcl/`, `build/gds/`, `build/lef/`, the LEF copied to `views/lef/` |
| extracted netlist | `make extracted` (`signoff extract` on each configuration) | `build/extracted/CELL.spice` |

signoff's rebuilt check compares the committed views with the ones just built. `signoff extract` refuses a layout that does not match its schematic, so the extracted netlists have a target of their own. The plain `make`, which every planted fault rebuilds with, stays free of it, because an lvs fault would otherwise stop its own build, and signoff counts a crash as no catch.

The machine must have Magic, ngspice, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command. `.ci/run` stops with a message before it builds anything when `PDK_ROOT` is not set, since the kit's place is the machine's.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. It runs the kit's DRC deck, LVS with Magic and netgen, extraction, the LEF check and our own benches at the corners of the specification, on the extracted netlists. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is the one list of what is unmet or not built yet.

| Configuration | Cells |
|---|---|
| `signoff/primitives.toml` | inverter_comparator, inverter_half, inverter_neuron1, inverter_neuron0, inverter_buffer, transmission_gate_sampler, reset_switch_p, reset_switch_n, cmim_array_2_1, cmim_array_4_1_1_1, substrate_ring, nwell_ring, and the logic leaves logic_inverter, logic_driver, logic_driver_strong, logic_nor2 and logic_delay |
| `signoff/adc3.toml` | quarter_inverter, three_quarter_inverter, neuron1, neuron0, clock_phases, and the cells in them that hold a device: inverter_comparator, inverter_buffer, inverter_neuron1, inverter_neuron0, cmim_array_2_1, cmim_array_4_1_1_1, reset_switch_p, reset_switch_n, logic_inverter, logic_driver, logic_driver_strong, logic_delay, logic_nor2 |

signoff's lvs refuses a cell whose schematic holds no device, and a tie ring has none (signoff counts ptap1 and ntap1 as wires). The lvs items of the two rings therefore stand in `signoff/pending` as `tool:` rows, and `signoff/primitives.toml` ends with `SIGNOFF OPEN` until signoff can judge them. The ring-closure check (below) stands in for them, because it also traces the nets of the ring's ports. Inside a block a ring is wiring, so the block's netlist gives it no X line, `signoff/adc3.toml` does not list it, and the block's own lvs matches its loop as part of VSS.

The `*.limits.toml` files and the rows of `signoff/pending` are copies of the locked specification (`rsync -rl --exclude pending ../shared/lock/ .`), and `signoff run` compares them.

## Benches and rows of the primitives

| Bench | Figures | Row |
|---|---|---|
| `benches/inverter_dc.sp` | switching point, its distance from the inverter's own target (its `vm` as a fraction of VDD), peak gain of each inverter | within ±60 mV of the target and a gain of at least 6, at every corner |
| `benches/transmission_gate_ron.sp` | largest on-resistance of the sampler over 0 to VDD | at most 186 kΩ at every corner, each also at −40 °C and 125 °C |
| `benches/inverter_buffer_edges.sp` | 10–90% rise and fall of the buffer into 50 fF | at most 2 ns at ss_hot |
| `benches/cmim_array_ratio.sp` | coupling of each terminal of both arrays to the top plate, the ratio errors against the unit counts, and the top plate's parasitic to the dummies and substrate | ratio error within ±1% for each array, at every corner |
| `benches/logic_truth.sp` | for each logic leaf, the entries of its truth table that read wrong at mid-rail (every input at 0 or VDD, one unloaded instance an entry), and its weakest output level as the distance from VDD/2 toward the right value | no wrong entry, and every level at least 430 mV from mid-rail, at every corner |
| `benches/logic_delay.sp` | 50% rise and fall delays and 10–90% edges of logic_delay, driven by a logic_inverter into the load of FIRST in clock_phases (a logic_driver input and a logic_delay input) | each delay from 100 to 1500 ps at every corner |

Each delay of the clock phases is two delay cells in series, so 100 ps a cell keeps the 200 ps order margin at the fastest corner, and 1500 ps keeps the four cells within about 6 ns at the slowest. In `signoff run signoff/primitives.toml` at commit 18ca77b the delay cell rose in 380 ps (ff_cold) to 839 ps (ss_hot) and fell in 189 to 483 ps, every truth table was right at every corner, and every output sat on its rail. `tests/test_logic_benches.py` holds the tt delays at the schematic (526 ps rise, 262 ps fall) to a hand calculation within 35%. It takes C·VDD/2 over the saturation current of the long-channel device, with 12.16 fF of load, and gives 574 and 300 ps. In the block the delay cell is driven by the slow edge of the cell before it and loaded by the channel's wiring, so it is slower there than in this bench. The clock_phases bench measures the block as a whole.

## Benches and rows of adc3

`benches/stage_threshold.sp` runs both extracted stages through real conversions at 2 MS/s. Each conversion is 250 ns of refresh with RESETB low, VIN_UP at VDD and SAMPLE low, then RESETB rises, and 2 ns later SAMPLE rises and VIN_UP moves to the input, for 250 ns of evaluation. OUT is read at the end of the evaluation, and a 16-step bisection with `alterparam` and `reset` finds the input at which it falls through VDD/2. The post script `benches/stage_threshold.py` prints each threshold, its error against VDD/4 (t2) or 3VDD/4 (t6) at the corner's own supply, and the gate's release step, the move of the gate between RESETB rising and the inputs moving.

| Row | Limit | Where | Worst in the run |
|---|---|---|---|
| threshold_t2_tt, threshold_t6_tt | within ±0.1 LSB | tt | +0.046 LSB (t2) |
| threshold_t2, threshold_t6 | within ±0.75 LSB | every corner | +0.382 LSB (t2, sf_cold) |
| threshold_t2_crossed, threshold_t6_crossed | within ±0.75 LSB | every corner at −40 °C and at 125 °C | +0.624 LSB (t2, sf_cold at 125 °C) |

The figures are those of `signoff run signoff/adc3.toml` at commit deaebda. At tt the bench reads t2 at 306.8 mV and t6 at 905.9 mV, 6.8 and 5.9 mV above their ideal places. The sizing puts VM on its target, and the bench decides at OUT = VDD/2, which lies 2 mV of gate above VM. Every threshold moves up at sf and down at fs, and the crossed temperatures matter. The comparator moves further at sf run hot than at sf_cold.

`benches/neuron_threshold.sp` runs Neuron.1, Neuron.0 and both inverter stages through the same conversions, with eight instances bisected in the same runs. Each Neuron instance holds its regenerated inputs at the code of the step it decides. Neuron.1 decides t2 with V12B high and t6 with it low, and Neuron.0 decides t1, t3, t5 and t7 with V14B V12B V34B at 111, 011, 001 and 000. The regenerated inputs sit at ground in refresh and move with VIN_DOWN, and RESET falls as RESETB rises. Unlike stage_threshold, the bench also runs the falling edge. After OUT is read at the end of the evaluation, SAMPLE and every input return to their refresh levels while the gates float, and the resets close 2 ns later. The post script `benches/neuron_threshold.py` prints these figures.

| Figure | Meaning |
|---|---|
| `neuron1_t2_mv`, `neuron1_t6_mv`, `neuron0_t1_mv` to `neuron0_t7_mv` | threshold of each Neuron step |
| `neuron1_t2_error_lsb` and so on | its error against k·VDD/8 at the corner's own supply, in LSB of 150 mV |
| `neuron1_release_mv`, `neuron0_release_mv` | move of the gate from just before the reset opens to just before the inputs move, read on neuron1_t2 and neuron0_t1 |
| `quarter_t2_mv`, `three_quarter_t6_mv` | thresholds of the inverter 1/4 and 3/4 |
| `t2_distance_mv`, `t6_distance_mv` | Neuron.1 less the inverter 1/4 at t2, and less the inverter 3/4 at t6 |
| `neuron1_excursion_mv`, `neuron0_excursion_mv`, `quarter_excursion_mv`, `three_quarter_excursion_mv` | largest move of the block's gates past their park rail (ground for a Neuron, VDD for an inverter stage) from the read-out on, in the runs at VIN = 0 and VIN = VDD |

A threshold that lies outside 0 to VDD prints nothing, and neither does a distance that needs it, so the rows of that threshold fail for want of a value while the other figures of the run stand. signoff drops every figure of a post script that exits non-zero, and a planted fault that pushes one Neuron.0 step past VDD would then hide the steps that it moves inside the range. A bisection that ended on more than one code, or data that can't be read, fails the run.

| Row | Limit | Where | Worst in the run |
|---|---|---|---|
| neuron1_t2_tt, neuron1_t6_tt, neuron0_t1_tt to neuron0_t7_tt | within ±0.1 LSB | tt | −0.026 LSB (Neuron.1, t6) |
| neuron1_t2, neuron1_t6, neuron0_t1 to neuron0_t7 | within ±0.75 LSB | every corner | −0.613 LSB (Neuron.0, t7, fs_hot) |
| neuron1_t2_crossed and so on | within ±0.75 LSB | every corner at −40 °C and at 125 °C | −0.613 LSB (Neuron.0, t7, fs_hot at 125 °C) |

The figures are those of `signoff run signoff/adc3.toml` at commit dcee356. Every Neuron threshold sits within 4 mV of its ideal place at tt, and all move together over the corners, up at sf_cold (at most +0.517 LSB) and down at fs_hot. The distance between Neuron.1 and the inverter 1/4 at t2 is −9.7 mV at tt (Neuron.1 decides first), +13.4 mV at sf_cold and −63.4 mV at ff_cold run at 125 °C, the widest of these corners, and t6 follows within 0.1 mV. At other crossings that the specification's ranges allow (a skewed corner at the other supply end, the capacitor corner against the transistors) and with mismatch, the two circuits move further apart, so the encoder's bench must cover those crossings and the mismatch samples, not only this range. The largest excursion of a gate past its park rail after the falling edge is 5.7 mV (Neuron.1 at ff_cold, 125 °C), with ideal inputs and no sampler.

Both decks are written by `benches/threshold_deck.py` from their lists of instances, so the bisection is one piece of code, and a test holds the committed decks to its output. After a change, run `python3 benches/threshold_deck.py` and commit the decks with it. stage_threshold keeps its phases, without the falling edge.

`benches/clock_phases.sp` runs the extracted clock_phases on the extracted stages and prints the order margins of both clock edges and the edges of RESETB and RESET. Its rows and timing are given with the block below (clock_phases).

## Sizing

The sizes come from the hand analysis in `dendrite/analysis/`. It fits Vt and K' of each device at its own W and L around the switching point of its inverter, and solves the square-law switching point for the pmos width. The floating-gate inverters of adc3 are sized for their thresholds. Each gate holds its charge from the moment its reset switch opens, and the model adds the inverter's gate charge, the off reset switch's drain charge and the release step, all from ngspice, to the coupling units and the gate's wiring. The wiring of every floating gate (the inverters 1/4 and 3/4, Neuron.1 and Neuron.0) is read net by net from its extracted block in `build/extracted/`, so `make extracted` comes first. Each stage also names its array and the net on each of the array's terminals, and the report splits the gate's wiring into the array's own top plate and the route. The switching point that puts each threshold on k·VDD/8 at tt is the inverter's `vm`, and the pmos is the 10 nm step of width whose estimate lands nearest it. The generated report Sizing of the adc3 inverters (`doc/adc3_sizing.rst`) gives the sizes, the thresholds at tt with a transient check of each, the parasitic of each gate in its parts, what the sizing can't take out of the extracted gates, and the thresholds at the corners and at both temperatures of each.

| Command | What it does |
|---|---|
| `python -m dendrite.analysis fit` | fits every inverter device at tt around its cell's `vm` and writes `dendrite/squarelaw_tt.csv` |
| `python -m dendrite.analysis report` | sizes the floating-gate inverters, writes `doc/adc3_sizing.rst`, and fails if a description differs from the sizing |
| `python -m dendrite.analysis vm` | prints each inverter's square-law switching point beside a DC sweep of its built netlist |
| `python -m dendrite.analysis size --vm 0.6 --nmos 0.15/0.13` | the pmos width of one inverter for a switching point |

After a change of a description or of the model, run `report`, copy the sizes it prints into the descriptions, run `fit` and `report` again, and commit the table and the report with the descriptions. The tests compare both with a fresh run.

## Own checks

Four geometric checks in KLayout Python read built GDS files. The ring-closure and common-centroid checks also read the cell's description, and `make check` runs them on every ring and array, which it finds by name (`*_ring`, `cmim_array_*`). The latch-up and wide-metal checks measure two groups of the kit's rules as the rules are written, and `make check` runs them on every GDS it builds, each on the file's one top cell with its hierarchy flattened. Every check prints one line a cell when it passes, and one line a failure with its place in um otherwise.

| Command | Proves | Exit |
|---|---|---|
| `python -m dendrite.checks.ring_closure GDS DESCRIPTION ...` | Activ, the contact row and Metal1 each form one closed loop around the inner box, nothing of them reaches into it, every label lies on Metal1 or Metal2, each port's labels are on one net (through Activ, Cont, Metal1, Via1 and Metal2), the ring's own port (VSS of substrate_ring, VDD of nwell_ring) and every closed Activ and Metal1 loop are on the net of the Metal1 loop, and the crossing is apart from the ring | 0 closed, 1 open or shorted, 3 can't run |
| `python -m dendrite.checks.ring_closure BLOCK_GDS BLOCK_DESCRIPTION ...` | for each ring instance of a block, as the block's GDS places it: its own Activ, Cont and Metal1 loops are closed round its inner box, every instance that the description puts inside it lies within that box, and its closed Activ and Metal1 loops are on the net of the block port that the description joins to the ring's own pin (traced from Activ to Metal4) and apart from every other port | 0 pass, 1 fail, 3 can't run |
| `python -m dendrite.checks.common_centroid GDS DESCRIPTION ...` | every unit's plates are on its terminal and TOP (or both on VSS for a dummy), each terminal has its unit count, each terminal's centroid is within one pitch of the array centre, every edge site holds a dummy, and every inner unit stands on the site that the placement gives its terminal | 0 pass, 1 fail, 2 can't run |
| `python -m dendrite.checks.latchup_tie_distance GDS ...` | LU.b: every point of N+ Activ outside an n-well lies within 20 um, Euclidean, of a pSD-PWell tie. Each piece of N+ beyond 20 um is reported with its farthest distance (to 1 nm) and its place, then the worst | 0 met, 1 violated, 3 can't run |
| `python -m dendrite.checks.wide_metal_spacing GDS ...` | M1.e (0.22 um beside a Metal1 line wider than 0.3 um), M2.e to M5.e (0.24 um beside a line wider than 0.39 um), each over a parallel run above 1 um, M1.f to M5.f (0.6 um where width and run both pass 10 um) and TM2.bR (5 um beside TopMetal2 wider than 5 um over a run above 50 um). Each violation is reported with its space, run and place, then each rule's least space | 0 met, 1 violated, 3 can't run |

A missing or garbled GDS, a missing cell or layer, or a description of the wrong kind can't be checked, and fails. The contacts of a ring count as a closed row when they merge after growing by half of 0.22 um, which is more than the widest space the writer draws (0.215 um, the largest that `test_contact_space_covers_every_ring_the_writer_draws` finds over its sweep of inner boxes and widths) and less than half the gap a missing contact leaves (0.16 + 2 × 0.18 = 0.52 um by hand).

In a block, an instance inside a ring is judged by the box of its drawn shapes, every layer but pSD and nSD, because Magic grows those implants past the extent that the block writer places by. The instances of the GDS are matched to the description by cell, and a cell placed more than once by the origin nearest to the one that `dendrite.layout.block.place` gives with those boxes. The leaf descriptions of a block are looked for beside it, then in each folder of `cells/`. The nets are traced with Activ cut at every gate, so that a transistor does not join its source to its drain. A block with no ring, a ring whose own pin is on no port, and a GDS that lacks an instance of the description can't be checked.

The latch-up check derives its layers as the kit's deck does: N+ Activ is Activ without pSD or nSD block, and a tie is Activ under pSD, both outside NWell and PWell block. The deck also cuts a 1 nm border of DigiSub from the p-well, which this check does not read, because no cell draws DigiSub. It grows the ties by a 720-vertex polygon that lies inside the 20 um circle and less than 0.32 nm short of it (`test_circle_lies_inside_and_close_to_the_true_circle` measures every edge), so no point beyond 20 um passes. The wide part of a metal layer is what an opening by half the rule's width leaves, so a line of exactly 0.30 um is not wide for M1.e and one of 0.305 um is. TopMetal2 under the inductor marker is left out of the wide part of TM2.bR, as the kit's deck leaves it out.

### Where the kit's deck differs

Both rule checks are compared with the kit's DRC deck (its `run_drc.py`, tables latchup, metal1, metaln and topmetal2) on the same cases in `tests/cases/latchup/` and `tests/cases/wide_metal/`, and the test expects the deck to agree on every case but the ones below. In each of them our check reports a violation and the deck passes.

| Case | Why the deck passes it |
|---|---|
| a 40 um N+ strip starting 1 um from a tie | the deck flags only an N+ polygon that does not touch the grown ties, so it judges the nearest part of a polygon |
| an N+ island with its far edge 20.005 um from a tie, and one with its far corner 20.005 um from a tie corner at 45° | the same: each island's near side is within 20 um |
| an N+ island 21 um from a tie corner at 22.5° (farthest point 21.391 um, the hypotenuse of 19.7 and 8.335 um) | the deck grows the ties by 40 octagon steps of 0.5 um, which reach 21.661 um at the octagon's vertices and 20.025 um on its 45° edges (`test_deck_octagon_reach` repeats the deck's sizing in KLayout) |
| two wide lines closer than the rule's space, for M1.e, M1.f, M2.e, M2.f, M5.e (two 7 um Metal5 plates 0.235 um apart, as in cmim_plate_space_cut) and TM2.bR | the deck measures the layer against its own wide part, and the coincident edges of a wide line shield the gap, so it marks a wide line only beside a line that is not wide for the rule |

The last row matters for signoff, because signoff's DRC runs the kit's deck. Two wide lines too close can pass signoff's drc and are then caught only by the wide-metal check. The planted fault cmim_plate_space_cut is such a case. On a copy of commit d7f6a3d with its patch applied and built with `make`, `signoff run signoff/primitives.toml --only drc` passed all ten cells, while the wide-metal check measured the Metal5 bottom plates of both arrays 0.235 um apart (M5.e). The deck's marker texts for these rules also print half of the rule's width (0.15 um for M1.e), though its geometry uses the whole width.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, rebuilds with `make`, and expects to fail one check, or to make one of our own checks fail with the words given.

| Fault | Patch | Must fail |
|---|---|---|
| comparator_pmos_missized | the comparator pmos widened from 0.82 to 3.28 um, which a DC sweep of the schematic at tt (`swept_vm` of the hand analysis, run at commit d150fa5) puts 67.3 mV above the drawn cell's switching point. Its build writes only the five inverters, because the stages' ring has no room for the wider cell | spec:comparator_switching_point |
| strap_open | every nmos-to-pmos drain strap stops in the middle of the gap | lvs |
| cmim_pitch_cut | the array writer places units 0.05 um inside the pitch, so the 7 um bottom plates are 7.25 − 0.05 − 7 = 0.2 um apart (the wide-metal check measured 0.200 um on a patched copy of d7f6a3d) | drc (M5.b) |
| cmim_placement_mirrored | the array writer reads each row of the placement from the east. Its build writes only cmim_array_2_1, because the block writer refuses the stages on a mirrored array before the check could read it | the common-centroid check (`the placement puts`) |
| ring_loop_gap | the east side of every ring loop starts one grid step (5 nm) above the south side | the ring-closure check (`ring open`) |
| substrate_tie_dropped | the VSS rail of the inverters and the transmission gate is drawn without its p+ tie | the latch-up check on inverter_comparator (`no pSD-PWell tie`) |
| cmim_plate_space_cut | the array writer places units 0.015 um inside the pitch, so the 7 um bottom plates are 0.235 um apart (measured as above) | the wide-metal check on cmim_array_2_1 (`M5.e`), which the kit's deck does not see |
| guard_ring_broken (adc3) | quarter_inverter_ring, the ring round the inverter 1/4 and its reset switch, leaves a 0.1 um gap in its Activ and Metal1 loops, which lvs does not see because the loop is still one piece | the ring-closure check on quarter_inverter (`ring open`) |
| cap_spacing_cut (adc3) | cmim_array_2_1, the array of the inverter 1/4, gets a 7.2 um pitch (its description's floor is cut to let it through), so its bottom plates are 0.2 um apart | drc (M5.b) |
| refresh_switch_open (adc3) | the floating gate's Metal2 in quarter_inverter stops at the reset switch's drain, so the inverter's gate is cut off from the switch and the array | lvs |
| neuron0_weight_cut (adc3) | cmim_array_4_1_1_1, Neuron.0's array, loses one of its four A units to a dummy, so its input weight is 3:1:1:1. The faults check of `signoff run signoff/adc3.toml` at commit dcee356 measured t1 at −0.975 LSB and t3 and t5 at −0.305 and +0.359 LSB at tt, and t7 above VDD | spec:neuron0_t1_tt |
| inverter14_pmos_missized (adc3) | the comparator pmos, which the inverters 1/4 and 3/4 share, drawn 0.15/0.50 um in place of 0.82/0.13 um (the ring grows by 0.4 um to hold the longer cell). The hand analysis (`gate_model` at tt on the extracted wiring, run at commit d150fa5) puts t2 1.20 LSB low, and the faults check of `signoff run signoff/adc3.toml` at commit 38dafde measured −1.23 LSB at tt. A wider pmos cannot move t2 past 1 LSB, because its own gate charge loads the floating gate: the model gives +0.70 LSB at 8 um | spec:threshold_t2_tt |
| phase_delay_bypassed (adc3) | the second delay of clock_phases takes its input from CLKB in place of the end of the first delay, so the two delays run side by side. Every phase keeps its level and the rising edge its order, but on the falling edge the resets close only about the delay of the NOR and the reset drivers after the samplers return. On a patched copy of commit 18ca77b the clock_phases bench read reset_margin from 104.8 ps (ff_cold) to 305.0 ps (ss_hot), against 821.6 ps and more without it | spec:reset_margin |

## Layout of the repository

| Folder | Content |
|---|---|
| `dendrite/` | the library: descriptions, the netlist and Magic writers |
| `dendrite/analysis/` | the hand analysis, one module a concern: ngspice runs and the corners (`spice`), square-law fits and switching points (`squarelaw`), the floating-gate model (`floating_gate`), the pmos sizing of the inverters (`sizing`), the sizing report (`report`) and the command line (`__main__`) |
| `dendrite/layout/` | the drawing and its rule table, one module a layout family (stack, inverter, transmission gate, reset switch, cap array, ring) and the block writer |
| `dendrite/checks/` | the ring-closure, common-centroid, latch-up and wide-metal checks |
| `dendrite/templates/` | Jinja2 templates of the SPICE subcircuits |
| `cells/primitives/` | one description per primitive cell |
| `cells/adc3/` | the blocks of the converter and the leaves that only they use (a stage's own ring) |
| `benches/` | ngspice decks that signoff runs at every corner |
| `signoff/` | configurations, the locked limits and the pending list |
| `views/` | generated SPICE and LEF views, each with a first line naming its generator |
| `doc/` | design notes, the design review table and the generated sizing report |
| `tests/` | pytest suites, with inputs in `tests/cases/` (the rule-check cases written by the `write_cases.py` beside them) |
| `build/` | Tcl, GDS, LEF, netlists and signoff runs (not committed) |

## The primitives

| Cell | Ports | Purpose |
|---|---|---|
| inverter_comparator | A Y VDD VSS | comparator of the inverters 1/4 and 3/4 (nmos 0.15/0.13 um, pmos 0.82/0.13 um), sized for a switching point of 634 mV |
| inverter_half | A Y VDD VSS | the half inverter on Vin_up, sized for VDD/2 |
| inverter_neuron1 | A Y VDD VSS | Neuron.1 inverter (nmos 0.30/0.13 um, pmos 0.23/0.13 um), sized for 568 mV |
| inverter_neuron0 | A Y VDD VSS | Neuron.0 inverter (nmos 0.30/0.13 um, pmos 0.29/0.13 um), sized for 579 mV |
| inverter_buffer | A Y VDD VSS | output buffer for a 50 fF load, and the reference driver of the inverter 3/4 |
| transmission_gate_sampler | A B EN ENB VDD VSS | input sampler pass gate, nmos gate EN and pmos gate ENB |
| reset_switch_p | RESETB D VDD | minimum pmos (0.15/0.13 um, `RESET_PMOS` of the analysis) that parks the floating gate D of an inverter stage at VDD while RESETB is low |
| reset_switch_n | RESET D VSS | minimum nmos (0.15/0.13 um, `RESET_NMOS` of the analysis) that parks the floating gate D of a Neuron at ground while RESET is high |
| cmim_array_2_1 | TOP A B VSS | 2:1 capacitor array of the inverters 1/4 and 3/4 and of Neuron.1 (A two units, B one) |
| cmim_array_4_1_1_1 | TOP A B C D VSS | 4:1:1:1 capacitor array of Neuron.0 (A four units, B, C and D one each) |
| substrate_ring | VSS VDD | p+ guard ring tied to VSS, with VDD carried across its west side on Metal2 |
| nwell_ring | VDD VSS | n+ guard ring in an n-well loop tied to VDD, with VSS carried across on Metal2 |

The switching points of 634, 568 and 579 mV are the `vm` of the three floating-gate inverters' descriptions. They are the targets that `python -m dendrite.analysis report` wrote into Sizing of the adc3 inverters (634.10, 568.24 and 578.70 mV) from the extracted stages, rounded to the millivolt, and the tests hold the descriptions to a fresh run of it. The Neuron inverters keep the nmos of 0.30/0.13 um that the first sizing chose for mismatch, and their gates carry more parasitic than its 0.5 fF estimate, so the pmos that puts their thresholds in place is narrower than before (0.23 and 0.29 um in place of 0.37 and 0.40 um).

Each cell is drawn as a stack. The nmos sits above a VSS rail with its substrate tie, the pmos sits below a VDD rail with its n-well tie, and the drains that carry a signal are strapped on Metal1 through the gap between them. An inverter joins its gates with a poly bar in that gap, where the input A is contacted. A transmission gate contacts EN below the nmos and ENB above the pmos. Fingers are drawn by the generator, and straps of one net in several fingers are joined on Metal2.

Every Metal1 pin of a leaf can take a block's Via1. Its label covers at least 0.30 × 0.30 um of Metal1 (Magic's 0.20 um via1 square with 0.05 um of Metal1 round it), and no Metal2 of the leaf comes within 0.21 um (M2.b) of it, unless a via pad of the pin's own covers it whole. The writer refuses a leaf whose pin breaks this and names the pin. In the stack cells the gate contacts sit on 0.30 um square pads, and each strapped net is labelled on a 0.30 um square over its first strap. The two nets of a transmission gate are labelled one above the other, so that a Metal2 join of one net stays clear of the other's pin. The arrays' Metal3 buses are reached by block routes on their own level and are not held to this.

The reset switch is the upper half of such a stack, with one finger. Its source goes up to the VDD rail, its drain is pinned as D on the east side, where the floating-gate wire from the inverter's gate pad comes in, and its gate is contacted below the pmos on the pin RESETB at the bottom edge. D and RESETB are 0.30 um squares of Metal1, which hold a block's Via1 with its enclosure, and the cell draws no Metal2. The LEF that `make` writes gives reset_switch_p a size of 1.49 by 2.16 um. reset_switch_n, the Neurons' switch, is the same cell with an nmos, its source on a VSS rail over a p+ tie and its gate pin RESET. It has no n-well, so its drawn bottom edge is the edge of the RESET pin (1.47 by 1.92 um), and it keeps no margin of Metal1 space below the pin for a cell abutted there. It is placed only inside a substrate ring, which keeps the whole space, and the case stands in `signoff/pending` as `miss:primitives:reset_switch_n_pin_on_edge`.

A capacitor array places one kit cap_cmim unit (5.8 um, 51.39 fF at tt by hand from the kit's area and perimeter capacitance, which the schematic ratio bench in `tests/test_cmim_array.py` matches within 0.2%) on each site of its placement map at a pitch of 7.25 um, which keeps the 7 um Metal5 bottom plates 0.25 um apart (M5.b). The map gives each site as a terminal's letter, `#` for a dummy or `.` for an empty site, and its edge must be all dummies. Each unit's top plate is TOP. The top plates are joined on TopMetal1 straps between neighbours, and TOP comes down a via stack in a gap to a Metal1 pin. A strap adds some coupling to every plate margin that it crosses, so the straps are chosen such that every unit has the same number (two in both arrays). The bottom plates drop through Via4 to Metal4 strips, which run south under the array to one Metal3 bus a terminal, where the terminal is labelled. Dummies have both plates on VSS, joined by Metal5 bridges and TopMetal1 straps, with a TopVia1 tie below the south-west corner and a drop to the VSS bus.

| Array | A (fF) | B (fF) | Ratio error at tt | Worst over the corners | TOP to dummies and substrate (fF) |
|---|---|---|---|---|---|
| cmim_array_2_1 | 104.21 | 52.04 | +0.13% | +0.14% (ff_cold) | 4.04 |
| cmim_array_4_1_1_1 | 208.20 | 52.08 | −0.06% (B) | −0.06% (ff_cold) | 7.82 |

These figures were printed by `benches/cmim_array_ratio.sp` on the extracted arrays, for cmim_array_2_1 in the `signoff run signoff/primitives.toml` of `.ci/run` at commit 60bae25, and for cmim_array_4_1_1_1, rearranged since so that its gate leaves beside the west dummies (map `#####`, `#ABA#`, `#..C#`, `#ADA#`, `#####`), in the run at commit dcee356. Note that the top plate's parasitic is larger than the 2.5 fF that the floating-gate budget allows for the whole gate, because the top plates couple to the neighbouring dummies. Of the 4.04 fF of cmim_array_2_1, Magic's extraction in that run puts 3.32 fF on VSS and 0.73 fF on the substrate (5.71 fF and 2.11 fF of the 7.82 fF of cmim_array_4_1_1_1 in its own run). The floating-gate stages must therefore take the parasitic from the extracted netlist.

A ring is a loop of tie diffusion with one row of contacts under a Metal1 loop, around an inner box from (0, 0) to `inner`. Every ring shape keeps at least 0.31 um (NW.d) from the inner box, and the n-well ring's well 0.62 um (NW.b). The other supply crosses the loop on Metal2 between two Metal1 pads with Via1, both labelled, so the Metal1 loop stays closed.

## Logic leaves

The logic of adc3 is built from leaves of one row height, 4.0 um from rail centre to rail centre. The VSS rail is centred on the cell's bottom edge and the VDD rail on its top edge, each 0.48 um of Metal1 over a tie of its own (p+ under VSS, n+ under VDD), and the n-well runs across the whole cell from the gap up past the top edge. Leaves therefore abut in a row with their rails and wells joined, and a row flipped about its VDD rail would share that rail and well. The nmos sit 0.5 um above the VSS tie and the pmos 0.5 um below the VDD tie, one column of devices for each input, each device a generator instance of its own. An output is strapped on Metal1 through the gap, where it is pinned, and each input is contacted on a pad in the gap to the left of its poly. Devices in series are joined on Metal1 between their instances.

| Cell | Ports | Devices (W/L in um) | Purpose |
|---|---|---|---|
| logic_inverter | A Y VDD VSS | nmos 0.30/0.13, pmos 0.60/0.13 | inverter of the logic |
| logic_driver | A Y VDD VSS | three fingers of nmos 0.30/0.13 and pmos 0.60/0.13 | inverter for a phase that runs across the converter |
| logic_driver_strong | A Y VDD VSS | six fingers of nmos 0.50/0.13 and pmos 1.00/0.13 | driver of RESET and RESETB, whose edges set the gates' release step |
| logic_nor2 | A B Y VDD VSS | nmos 0.30/0.13 on each input in parallel, pmos 0.90/0.13 on each input in series (A's at VDD) | NOR2 |
| logic_delay | A Y VDD VSS | nmos 0.15/0.80, pmos 0.30/0.80 | delay cell, an inverter whose long channels set its delay |

The pins of a leaf are at least 0.64 um apart and 0.32 um from its side edges, so that a block lands a Via1 to Via3 stack on each pin of a row and runs its Metal4 drops past the others. The writer refuses a leaf whose devices leave less than 0.9 um between nmos and pmos in the row, and a NOR2 of more than one finger. In a block the rails of abutted leaves are one pin, which takes a single drop to the channel.

## Blocks

A block places leaf cells as instances and joins their pins with named nets. Its description gives each instance (a name, the cell, a row, the order within the row, and an orientation, `N` as drawn or `FN` mirrored about the cell's vertical axis), the row height, the space between neighbours, the ports in order, and each net as the `instance.PIN` strings it joins. An instance may also name a ring instance that it sits inside. This is the inverter 1/4 stage:

```python
cell = Block(
    "quarter_inverter",
    port_order=("VIN_UP", "RESETB", "OUT", "VDD", "VSS"),
    row_height=40.0,
    space=1.0,
    gate="GATE",
    instances=(
        Instance("ring", "quarter_inverter_ring", row=0, order=0),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("reset", "reset_switch_p", inside="ring", order=0),
        Instance("inverter", "inverter_comparator", inside="ring", order=1, orientation="FN"),
    ),
    nets={
        "GATE": ("array.TOP", "inverter.A", "reset.D"),
        "VIN_UP": ("array.A",),
        "RESETB": ("reset.RESETB",),
        "OUT": ("inverter.Y",),
        "VDD": ("array.B", "inverter.VDD", "reset.VDD", "ring.VDD"),
        "VSS": ("array.VSS", "inverter.VSS", "ring.VSS"),
    },
)
```

Rows are stacked from the bottom at the row height, and the cells of a row are placed from the left, each one `space` past the last, with the bottom of its drawn shapes on the row's baseline. The cells inside a ring go in one row along the top of the ring's inner box, so that their VDD rails line up. The writer puts each sub-cell's origin exactly where this places it (`getcell NAME child 0 0 parent X Y`, since a bare `getcell` aligns the sub-cell's box, implants included, and misplaces it), and a test reads every origin back from the GDS.

A description is refused, with the file and the field named and nothing written, for an unknown cell, a pin that its cell lacks, a pin on two nets, a pin on no net, a port on no net, a net that joins a single pin and is no port, two instances that overlap, an instance that does not fit its ring's inner box, and a few malformed entries (a repeated instance name, two instances in one place, an unknown orientation).

The netlist gives every instance an X line, except a ring, which holds no device. Its loop is part of the block's VSS net and its crossing part of VDD, and the block's own lvs matches both. The routes keep to the layer plan below, and the result is the same on every run.

| Net | Route |
|---|---|
| the floating gate | Metal2 from the array's TOP pin in its gap, west under the dummies (crossing A's Metal4 strip once, at a right angle, and no other terminal's strip or bus), down beside the array, then across the ring's east side to the inverter's gate and the switch's drain. No other route passes under the array |
| a pin inside a ring | Metal2 across the ring's south side to a via stack just outside it. A pin of the ring's own net lands on the loop instead, and a pin of the net the ring carries (VDD) joins the ring's inner crossing pad |
| every other net | a via stack on the pin, a Metal4 drop, and one Metal3 track a net in the channel below the row. A net whose pins are all in one cell stays in that cell. Ports are labelled on their tracks |

The writer refuses a layout whose route would come closer than 0.21 um to a shape of another net on Metal2, Metal3 or Metal4, or that finds no free place for a drop, and names the net and the pin.

| Port of quarter_inverter | Direction | Description |
|---|---|---|
| VIN_UP | input | Vin_up, on the array's two A units |
| RESETB | input | low: the gate is parked at VDD; high: the gate floats |
| OUT | output | the inverter's output |
| VDD, VSS | supply | VDD also drives the array's B unit, the stage's reference |

quarter_inverter is 38.08 × 36.24 um (1,380 um², of which the array is 931 um²), from its LEF. The extracted netlist of `make extracted` at commit deaebda gives the gate 9.26 fF of wiring and coupling (6.46 fF to VSS, 1.46 fF to VIN_UP, 1.21 fF to VDD, 0.11 fF to OUT and 0.02 fF to RESETB) beside its three 5.8 um units (154.2 fF at typ, three times the 51.39 fF above) and the devices' own capacitance, which the models give. Of the coupling to VIN_UP and VDD, 1.43 fF and 0.65 fF are the array's own, as in its extracted netlist alone, and the block adds 0.03 fF to VIN_UP where the gate crosses A's strip. Sizing of the adc3 inverters breaks the gate's parasitic into its parts and sizes the comparator on it.

The inverter 3/4 stage, three_quarter_inverter, is the same stage with its B unit on a reference of its own (the internal net REFERENCE). An inverter_buffer driven by SAMPLE holds the reference at VDD while SAMPLE is low (refresh) and pulls it to ground while SAMPLE is high (evaluation), which puts the threshold at three quarters of VDD. The comparator inverter, the reset switch and the ring are placed as in quarter_inverter, so the gate takes the same route. The driver is placed east of the array, outside the ring, and its output reaches B on a Metal3 track in the channel like any other net.

| Port of three_quarter_inverter | Direction | Description |
|---|---|---|
| VIN_UP | input | Vin_up, on the array's two A units |
| SAMPLE | input | low: the reference is at VDD; high: the reference is at ground |
| RESETB | input | low: the gate is parked at VDD; high: the gate floats |
| OUT | output | the inverter's output |
| VDD, VSS | supply | VDD and VSS of the stage and of the driver |

three_quarter_inverter is 42.01 × 37.435 um (1,573 um²), from its LEF. The extracted netlist of `make extracted` at commit deaebda gives the gate the same 9.26 fF of wiring and coupling as in quarter_inverter (6.46 fF to VSS, 1.46 fF to VIN_UP, 0.65 fF to REFERENCE, 0.56 fF to VDD, 0.11 fF to OUT and 0.02 fF to RESETB). The 0.65 fF to REFERENCE is the array's own coupling from TOP to B, which quarter_inverter has on VDD. It moves with the reference, so it adds to the B unit's weight instead of loading the gate. The reference net has 15.1 fF of wiring and coupling beside its unit (8.14 fF to VSS, 4.41 fF to VIN_UP, 1.31 fF to VDD, 0.65 fF to the gate and 0.57 fF to SAMPLE). The study deck `benches/study/reference_settling.sp`, run at ss, 125 °C and 1.08 V on the build of commit 00066aa, before the ring grew by 0.4 um for the wider comparator (the reference net's figures above are the same in both builds), shows that the extracted stage's reference comes within 1 mV of ground 1.53 ns after SAMPLE rises and within 1 mV of VDD 2.39 ns after it falls.

The Neurons are laid out the same way, with the gate parked at ground. neuron1 holds cmim_array_2_1 with VIN_DOWN on its two A units and V12B on its B unit, and neuron0 holds cmim_array_4_1_1_1 with VIN_DOWN on its four A units and V14B, V12B and V34B on B, C and D. Each has its Neuron inverter and a reset_switch_n inside a neuron_ring, whose VDD crosses on the north side. A west crossing would have to pass over the switch, whose VSS rail and its stub to the loop lie in the way. The inverter 3/4 and Neuron.1 share the 2:1 array. In neuron0 the gate leaves the array's west gap, one site above the south row, and runs under the west dummies as in the other stages.

| Port of neuron1 | Direction | Description |
|---|---|---|
| VIN_DOWN | input | Vin_down, on the array's two A units |
| V12B | input | the regenerated V1/2 node, on the B unit |
| RESET | input | high: the gate is parked at ground; low: the gate floats |
| OUT | output | the inverter's output |
| VDD, VSS | supply | |

| Port of neuron0 | Direction | Description |
|---|---|---|
| VIN_DOWN | input | Vin_down, on the array's four A units |
| V14B, V12B, V34B | input | the regenerated V1/4, V1/2 and V3/4 nodes, on the B, C and D units |
| RESET | input | high: the gate is parked at ground; low: the gate floats |
| OUT | output | the inverter's output |
| VDD, VSS | supply | |

neuron1 is 37.68 × 36.835 um and neuron0 44.93 × 47.285 um, from their LEFs. The extracted netlists of `make extracted` at commit dcee356 give Neuron.1's gate 9.22 fF of wiring and coupling (6.61 fF to VSS, 1.46 fF to VIN_DOWN, 0.65 fF to V12B, 0.37 fF to VDD, 0.10 fF to OUT and 0.02 fF to RESET) and Neuron.0's 16.31 fF (11.15 fF to VSS, 2.70 fF to VIN_DOWN, 0.69, 0.64 and 0.63 fF to V14B, V12B and V34B, 0.37 fF to VDD, 0.10 fF to OUT and 0.02 fF to RESET). The couplings to VIN_DOWN and to the regenerated inputs are the arrays' own, about 0.65 fF a unit, so they add to each unit's weight nearly alike.

### clock_phases

clock_phases makes every phase of the converter from CLK, in one row of abutted logic leaves with the channel below it. LATCH is CLK buffered. SAMPLE follows CLK through a first delay, and the reset phases follow the NOR of CLK and a second delay taken after the first, so the resets open with CLK's rising edge and close only after both delays on its falling edge. Each delay is two logic_delay cells in series, which keeps the polarity and averages their slow rise and quick fall. RESET and RESETB are each driven through a logic_driver and a logic_driver_strong, so that their edges stay sharp on the route to the four stages.

| Port | Direction | Description |
|---|---|---|
| CLK | input | low: refresh and park; high: evaluate |
| LATCH | output | high while CLK is high, for the output latches |
| SAMPLE, SAMPLEB | output | the samplers and the inverter 3/4 reference: high (low) in evaluation, after the resets open and until after the latch closes |
| RESETB | output | the pmos resets of the inverter stages: high while the gates float |
| RESET | output | the nmos resets of the Neurons: low while the gates float |
| VDD, VSS | supply | |

The rising edge opens the resets (RESETB up, RESET down) before the samplers connect (SAMPLE up, SAMPLEB down). The falling edge closes the latch (LATCH down) before the samplers and the reference return, and they return before the resets close. `benches/clock_phases.sp` runs the extracted block with CLK from a logic_inverter and every phase on its real load: the extracted quarter_inverter and three_quarter_inverter on RESETB, neuron1 and neuron0 on RESET, and three_quarter_inverter's reference driver on SAMPLE. It adds 7 fF on SAMPLE and on SAMPLEB for the gates of the two samplers that are not drawn yet, 11 fF on LATCH for the three output latches, and 15 fF on CLK and on every phase for the top's route (each figure is derived in the deck). The post script `benches/clock_phases.py` prints the four order margins, the 10–90% edges of RESETB and RESET, and the delay from CLK to every phase.

| Row | Limit | Where | Worst in the run |
|---|---|---|---|
| pmos_release_margin: SAMPLE up or SAMPLEB down, whichever is first, after RESETB up | at least 200 ps | every corner, and at −40 °C and 125 °C of each (`_crossed`) | 746.8 ps (ff_cold) |
| nmos_release_margin: the same, after RESET down | at least 200 ps | as above | 718.8 ps (ff_cold) |
| latch_margin: SAMPLE down or SAMPLEB up, whichever is first, after LATCH down | at least 200 ps | as above | 947.6 ps (ff_cold) |
| reset_margin: RESETB down or RESET up, whichever is first, after the later of SAMPLE down and SAMPLEB up | at least 200 ps | as above | 821.6 ps (ff_cold) |
| resetb_edge, reset_edge: the slower of each phase's rise and fall | at most 100 ps, the edge that the sizing takes for the release step | every corner | 81.8 ps (RESETB) and 79.8 ps (RESET), ss_hot |

Delays from CLK's 50% crossing to each phase's, in ps, in `signoff run signoff/adc3.toml` at commit 18ca77b:

| Corner | RESETB up | RESET down | SAMPLE up | SAMPLEB down | LATCH up | LATCH down | SAMPLE down | SAMPLEB up | RESETB down | RESET up |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 381 | 425 | 1527 | 1677 | 287 | 286 | 1736 | 1905 | 3215 | 3256 |
| ss_hot | 636 | 707 | 2575 | 2840 | 474 | 476 | 2899 | 3186 | 5445 | 5516 |
| ff_cold | 238 | 266 | 985 | 1075 | 180 | 181 | 1129 | 1230 | 2052 | 2077 |
| sf_cold | 503 | 557 | 1655 | 1853 | 371 | 376 | 1888 | 2089 | 3448 | 3503 |
| fs_hot | 323 | 360 | 1586 | 1707 | 245 | 248 | 1781 | 1934 | 3360 | 3396 |

At tt the samplers connect 1.10 ns after the last reset opens, and the gates are parked again 3.26 ns after CLK falls. The evaluation, from SAMPLE rising to LATCH falling, is therefore 1.24 ns shorter than CLK's high time at tt and 2.10 ns shorter at ss_hot. The latch margin at tt is held by `tests/test_clock_phases.py` to a hand sum of the cells' own delays, each cell simulated alone into its real load, within 10%. clock_phases is 42.05 × 16.28 um (685 um², most of it the channel of 19 tracks), from its LEF.

## Adding a cell

1. Write `cells/primitives/NAME.py`, which defines `cell`, for example:

   ```python
   from dendrite import Inverter, Mos

   cell = Inverter(
       "inverter_example",
       nmos=Mos("sg13_lv_nmos", w=0.30, l=0.13),
       pmos=Mos("sg13_lv_pmos", w=0.60, l=0.13),
       vm=0.600,
   )
   ```

   An inverter's `vm` is the switching point it is sized for at tt and 1.2 V (0.6 V when it is left out). The file name must equal the cell name. A description is refused, with the file and the field named and nothing written, for an unknown device, a width under 0.15 um a finger, a length under 0.13 um, a size off the 5 nm grid, a missing, repeated or reordered port, a kit other than ihp-sg13g2, a `vm` that is not a voltage between the rails, or a name that another cell already has. Note that the kit's Magic generator rounds W and L to 10 nm, so a finger width or length off the 10 nm grid is refused too, because LVS would see the rounded size.

   A ring's name must end in `_ring` and an array's begin with `cmim_array_`, because `make check` finds them by name (a test holds every description to this).
2. Add the cell to `[library] cells` in its signoff configuration, with benches and rows for what it must meet. A new inverter also needs its target in `benches/inverter_dc.sp` and its fit in the square-law table (`python -m dendrite.analysis fit`).
3. Run `make`, `make views` and `make check`, and commit the description with its views.
