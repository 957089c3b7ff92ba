=============
Design review
=============

The architecture of dendrite-cells was reviewed once before any design work, and the plan was changed for each of the ten findings of the design review of the plan. We keep one row per finding here, with the bench or test that must cover it. Of adc3 only the four floating-gate stages (the inverters 1/4 and 3/4 and the two Neurons) are built so far, and nothing of sram8x8, so most covering benches are still rows of ``signoff/pending``, and the table names that row so the two can be closed together. Figures quoted in a failing case come from the stand-in runs of the design review of the plan, not from our own benches.

Findings of the first review
============================

.. list-table::
   :header-rows: 1
   :widths: 3 27 7 28 35

   * - No.
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 1
     - The 1-to-2 and 5-to-6 steps are each made by two circuits (an inverter and Neuron.1), which move apart in opposite directions at sf_cold and fs_hot and leave wrong codes between them.
     - high
     - Each step has one owner. V1/4, V1/2 and V3/4 are regenerated to logic levels and drive the Neuron arrays, and the encoder (A1 = N1·¬S, A0 = N0 + ¬S·¬N1) puts the step at the later decision.
     - Ramp bench at the five corners and at the crossings. Not built yet: ``unbuilt:adc3:bench/ramp``, ``unbuilt:adc3:cell/encoder`` and ``unbuilt:adc3:run/corner_crossings``.
   * - 2
     - Mismatch moves the two owners of t2, t4 and t6 apart by more than a ramp step on most dies, and the corner rows cannot see it.
     - high
     - The single owner of finding 1, plus two binding mismatch rows that hold every sample to no missing code and no reversal.
     - 40 samples in CI and 500 in ``make mc``. Not built yet: ``adc3:spec:missing_codes_mismatch``, ``adc3:spec:code_reversals_mismatch`` and ``unbuilt:adc3:run/monte_carlo_500``.
   * - 3
     - A2, Neuron.1 and Neuron.0 all read the analog V1/2 at their own switching points, so t4 shows three different codes near VDD/2.
     - medium
     - A2 is taken from the third inverter of the four-inverter regeneration chain of V1/2, and both Neuron arrays take V1/2b from the end of the same chain, so all three change on one edge.
     - ``bubble_mv`` at t4 from the ramp bench. Not built yet: ``unbuilt:adc3:cell/encoder`` and ``unbuilt:adc3:bench/ramp``.
   * - 4
     - The release steps of the pmos and nmos reset switches move the two owners of t2 apart, and the gap is centred on a ramp step, which then reads code 0 between 1 and 2.
     - high
     - The hand model includes the release step, and the encoder removes the wrong code for either sign of the gap.
     - The analysis test against a floating-gate simulation, and the ramp bench with the encoder. The analysis part is in place. The floating-gate model includes the release step that ngspice measures for each stage, and ``tests/test_floating_gate.py`` holds it against a schematic refresh and evaluation of the inverter 1/4 within ±3 mV at the input. The sizing report (Sizing of the adc3 inverters, made by ``python -m dendrite.analysis report`` on the extracted stages) gives release steps of +0.866 mV for the pmos reset of the inverter 1/4 and −1.066 mV for the nmos reset of Neuron.1, and puts the two circuits of t2 0.40 mV apart at tt, with Neuron.1 first. The neuron_threshold bench, which decides where each output falls through VDD/2 rather than at VM, reads them 9.7 mV apart at tt on the extracted blocks. The encoder and the ramp bench are not built yet: ``unbuilt:adc3:cell/encoder`` and ``unbuilt:adc3:bench/ramp``.
   * - 5
     - A square-law fit at W = 1 um misplaces the switching point of a 0.15/0.45 um inverter by about 35 mV.
     - medium
     - Vt and K' are fitted at each device's own W and L, around VDS = VM.
     - Switching-point test, every sized inverter within ±5 mV of its DC sweep. ``tests/test_analysis.py`` fits each device at its own W and L around its inverter's switching point and holds the estimate of each of the five primitive inverters within ±5 mV of a DC sweep of its netlist.
   * - 6
     - The inverter 1/4 fault pushes transition_error past 1 LSB only at the two 1.32 V corners.
     - medium
     - The fault targets ``spec:missing_codes``, and its patch widens and lengthens the pmos so that VM moves well past 1 LSB.
     - Faults check. Not built yet: ``unbuilt:adc3:fault/inverter14_pmos_missized`` and ``adc3:spec:missing_codes``.
   * - 7
     - Every 6T cell without an initial condition resolves to the same state, so a pattern written once never flips a cell and a weak write driver passes.
     - medium
     - ``.ic`` sets every storage node to the complement of its data, the data alternates (0x55, 0xAA), and a weak-write-driver fault must fail ``pattern_errors``.
     - Pattern bench and faults check. Not built yet: ``unbuilt:sram8x8:bench/pattern`` and ``unbuilt:sram8x8:fault/write_driver_weak``. Case 1 of the second review changes the data.
   * - 8
     - The kit's LU.b deck passes a long N+ strip that touches the sized tie region and points at 22.5°, and our M1.e lacked its run condition.
     - medium
     - Our checks follow the rules as written, and the two known differences with the deck stay in ``tests/cases`` as expected differences.
     - Built. ``tests/test_latchup_tie_distance.py`` and ``tests/test_wide_metal_spacing.py`` run the cases of ``tests/cases/latchup/`` and ``tests/cases/wide_metal/`` through our checks and through the kit's deck. The strip and the 22.5° island fail our check and pass the deck, as expected, and so do two islands just past 20 um whose near side touches the grown ties. The deck comparison also found that the deck passes two wide lines that are too close, for every wide-metal rule. Those cases are kept in the same way, and the planted fault ``cmim_plate_space_cut`` is caught only by our check.
   * - 9
     - The release rule could never be met, because next-release rows sit in pending and ``out_of_reach`` belongs to the locked row.
     - medium
     - A release is cut only when pending is empty. After three recorded attempts at a row, the lead adds ``out_of_reach`` to its locked row.
     - A matter of the release rule, with no test and no pending row.
   * - 10
     - Minimum Neuron inverters miss 3σ ≤ 0.5 LSB at t1, t3, t5 and t7.
     - low
     - Neuron inverters at about twice minimum area (nmos 0.30/0.13 um).
     - The stretch rows mismatch_t1 to t7, over 40 samples in CI and 500 in ``make mc``. Not built yet: ``unbuilt:adc3:run/monte_carlo_500`` and the ramp bench that the rows read. The Neurons are laid out as neuron1 and neuron0, and their inverters keep nmos 0.30/0.13 um, with pmos 0.23/0.13 um (inverter_neuron1) and 0.29/0.13 um (inverter_neuron0) from the sizing on their extracted gates. inverter_comparator stays near minimum (nmos 0.15/0.13 um, pmos 0.82/0.13 um).

Figures noted but not counted as faults
---------------------------------------

The design review of the plan also noted four figures that it did not count as faults.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Where it is checked
   * - Transmission-gate on-resistance is about 27 kΩ for a minimum device at tt and about 150 kΩ for a 1 um one at the ss, −40 °C, 1.08 V crossing, not a few kΩ.
     - The input samplers must still settle within the 250 ns evaluation, which the 2 MS/s bench checks at ss_hot (``unbuilt:adc3:bench/speed``, ``unbuilt:adc3:cell/refresh``). The drawn transmission_gate_sampler (nmos and pmos 1.5/0.13 um) is measured by the on-resistance bench of the primitives configuration, at each corner and at both ends of the temperature range. The signoff run of ``signoff/primitives.toml`` made for the first primitives gave a largest on-resistance of 105 kΩ at ss, −40 °C and 1.08 V on the extracted netlist, against a settling budget of 186 kΩ.
   * - Floating-gate droop from reset-switch leakage at 125 °C.
     - The drift bench (``unbuilt:adc3:bench/drift``). Our own stand-in at fs_hot is given under case 2 below.
   * - A 256-conversion ramp takes about 20 s of one core.
     - The CI budget, once the ramp bench exists (``unbuilt:adc3:bench/ramp``).
   * - Crowbar and parked current.
     - ``adc3:spec:active_current`` and ``adc3:spec:parked_current``, from the ramp and park benches (``unbuilt:adc3:bench/park``).

Cases of the second review
==========================

A second review read the plan and the specification for failing cases and ran no simulation. All four of its cases hold for the plan, and all four concern parts that are not built yet. The rule in each row is what the part must meet when it is built, and the row in ``signoff/pending`` stays until then.

.. list-table::
   :header-rows: 1
   :widths: 3 22 30 30 15

   * - No.
     - Case
     - Why it holds
     - Rule
     - Status
   * - 1
     - The sram8x8 pattern passes with a decoder that ignores address bits 1 and 2.
     - The data repeats every two words, so every even word expects 0x55 and every odd word 0xAA. A decoder that only ever selects rows 0 and 1 stores and returns exactly the expected bytes, and LVS passes because layout and netlist come from one description. A decoder that selects several even rows at once passes too.
     - The pattern bench writes eight distinct bytes before the first read, in word order 55, AA, 66, 99, 5A, A5, 3C, C3 (hex). Each pair of neighbouring words stays complementary, so every column still writes both values. The complementary ``.ic`` stays.
     - Holds, not built. ``unbuilt:sram8x8:bench/pattern``
   * - 2
     - There is no maximum CLK-high time, and slow sampling gives wrong codes when hot.
     - The port table gives only 2 MHz at 50% duty, so a node sampling at 5 kS/s may hold CLK high for 100 us. The plan itself expects hundreds of mV of drift over 100 us at fs_hot. Every accuracy bench evaluates for 250 ns, and the drift row only prints a figure, so nothing bounds or checks a longer evaluation.
     - The port table and the datasheet state a maximum CLK-high time. The transitions are checked at that high time at fs_hot against the 1 LSB limit of ``transition_error``.
     - Holds, not built. ``unbuilt:adc3:bench/drift`` and ``unbuilt:adc3:view/datasheet``
   * - 3
     - V1/4b is read by the encoder and by Neuron.0 at two different thresholds, which leaves a narrow band of wrong codes inside t2 (and likewise t6 with V3/4b and t4 with V1/2b).
     - V1/4b falls steeply but not as a step. While it sits between the encoder's threshold and the one Neuron.0 sees through its array, S and N0 disagree and the output reads 0 (or 3, with VM low) between 1 and 2. The second review puts the band near 0.4 mV at VIN for a gain of 10 an inverter, far below the 4.7 mV ramp step, so most ramp runs step over it.
     - Two more inverters in each regeneration chain, so that the arrays, S and A2 are driven from logic levels. A fine sweep of t2, t4 and t6 at the corners must show the band to be below one ramp step.
     - Holds, not built. ``unbuilt:adc3:cell/encoder``
   * - 4
     - The code is lost just after the falling edge of CLK, the edge at which the user captures it.
     - The falling edge also starts the refresh, which forces V1/2 = V3/4 = 0 and N1 = N0 = 0, so the outputs read 5 for any input. No hold time is given and nothing stores the code. A Neuron gate just past its switching point flips within a few gate delays of its reset, while a bench that reads just before the edge passes.
     - An output latch, transparent while CLK is high, closes before the gate reset starts. The datasheet gives setup and hold around the falling edge, and the benches read the code while CLK is low.
     - Holds, not built. ``unbuilt:adc3:cell/top`` and ``unbuilt:adc3:bench/ramp``

Stand-in run for case 2
-----------------------

We ran the shortest schematic circuit that would show case 2. It is a 3-unit comparator gate (three cap_cmim units of 5.8 um × 5.8 um to a fixed node, and a minimum inverter of nmos 0.15/0.13 um and pmos 0.45/0.13 um with its output free), held only by an off pmos reset switch (0.15/0.13 um, gate and source at VDD). The corner is fs at 1.32 V and 125 °C with MIM cap_bcs. The switch is off from the start, and a 100 us transient with a 50 ns maximum step follows the gate. Besides the gate parked at VDD, the same run starts a second copy at the inverter's switching point (0.624 V, from a DC sweep in the same deck), which is where a comparator sits when VIN is on its threshold.

The threshold shift at VIN is the gate shift times (3C + Cp)/(2C). The run prints C = 46.4 fF a unit at cap_bcs and 125 °C, and we assume Cp = 2.5 fF (the plan's budget for a floating gate), which gives a factor of 1.527.

.. list-table:: Deck ``benches/study/fg_drift_fs_hot.sp``, ngspice-45, one batch run
   :header-rows: 1

   * - Gate starts at
     - Gate shift at 250 ns
     - at 10 us
     - at 100 us
     - Threshold shift at VIN after 100 us
   * - VDD (1.32 V)
     - −0.014 mV
     - −0.55 mV
     - −4.3 mV
     - 6.6 mV (0.044 LSB)
   * - VM (0.624 V)
     - +0.092 mV
     - +3.7 mV
     - +36.3 mV
     - 55.4 mV (0.37 LSB)

This stand-in does not show a large drift. The 200 mV that the case assumes is not reached in 100 us from either start, and at 100 us the worst threshold shift is 0.37 LSB, so a 5 kHz clock would not give a wrong code here. The gate at VM moves almost linearly between 10 and 100 us, and at that rate it would take about 270 us to move a full LSB at VIN (an extrapolation, not a run). The circuit has no layout parasitics, and the kit's cap_cmim has no leakage term. Case 2 therefore holds only as far as these figures show. The plan still bounds no CLK-high time and no bench checks one, so the rule and the pending rows stay.

Findings of the third review
============================

The third review read the plan after the block cells, the channel router and the clock phases were added. Two of its findings concern the capacitor arrays and guard rings, which are drawn as primitives. T1 and T3 are built in part with the four floating-gate stages, and the others wait for the rest of the converter.

.. list-table::
   :header-rows: 1
   :widths: 3 30 32 35

   * - No.
     - Finding
     - Fix in the plan
     - Status
   * - T1
     - The raw Neuron.1 output is read by two encoder gates at thresholds about 43 mV apart, which leaves a band of code 0 or 3 at t2.
     - Each Neuron output gets its own four-inverter chain.
     - Part built. Neuron.1 and Neuron.0 are laid out as neuron1 and neuron0, and the ``neuron_threshold`` bench holds Neuron.1 beside the inverters 1/4 and 3/4 and prints the distance between the two owners of t2 and of t6 at every corner, which the encoder's bench must cover. In ``signoff run signoff/adc3.toml`` at commit dcee356 it ran from −63.4 mV (ff_cold at 125 °C, Neuron.1 first) to +13.4 mV (sf_cold) over the five corners and their crossed temperatures; it is wider at the other crossings and with mismatch. At tt it was −9.7 mV. The four-inverter chains and the encoder are not built: ``unbuilt:adc3:cell/encoder``.
   * - T2
     - A substrate ring closed on Metal1 and tied to VSS cuts the stage inside it off from VDD.
     - The ring leaf carries VDD across its loop on Metal2.
     - Built in substrate_ring (and VSS across nwell_ring), with a Metal1 pad and Via1 on each side of the loop. The ring-closure check passes the Metal2 crossing, and its cases fail a crossing drawn on Metal1 through the loop, a Via1 from the crossing onto the loop, and a cut in the crossing's Metal2. signoff's lvs can't judge the ring, which has no device, so ``primitives:lvs:substrate_ring`` and ``primitives:lvs:nwell_ring`` stand as ``tool:`` rows.
   * - T3
     - The falling edge orders only latch and reset, so returning inputs kick held gates past the rails, or A2 races the latch.
     - Latch closes, then samplers and reference return, then reset.
     - Part built. The ``neuron_threshold`` bench runs the falling edge in this order on the four extracted floating-gate blocks: the inputs, SAMPLE and the reference return while the gates float, and the resets close 2 ns later. In ``signoff run signoff/adc3.toml`` at commit dcee356 no gate went further than 5.7 mV past its park rail (Neuron.1 at ff_cold, 125 °C), far from forward-biasing a junction. The inputs are ideal sources, so the samplers' own charge kick is not in it. The clock phases are built as clock_phases, and the ``clock_phases`` bench runs the extracted block on the extracted stages at every corner and at both temperatures of each. In ``signoff run signoff/adc3.toml`` at commit 18ca77b LATCH fell at least 947.6 ps before the samplers returned, and they returned at least 821.6 ps before the resets closed (both at ff_cold, −40 °C), against rows of 200 ps. The samplers and the latch are not built, and the largest excursion of each floating gate with the real samplers and phases comes with them: ``unbuilt:adc3:cell/refresh`` and ``unbuilt:adc3:cell/top``.
   * - T4
     - About 145 transistors and the long-high ramps do not fit CI in 60 minutes on 2 cores.
     - Long-high checks in windows, simulated time counted by a test, the budget redone from the first extracted ramp.
     - Not built. ``unbuilt:adc3:bench/ramp`` and ``unbuilt:adc3:bench/drift``
   * - T5
     - A TopMetal1 strap across a dummy unit takes the floating-gate parasitic over the 2.5 fF budget.
     - The gate's via stack comes down in a gap of the array beside its units.
     - Built in both arrays. TOP leaves through a via stack in a gap to a Metal1 pin, and its TopMetal1 joins only neighbouring top plates of its own units (a test holds that no strap joins a terminal's unit to a dummy). The extracted arrays alone still give TOP 4.04 fF (cmim_array_2_1) and 7.83 fF (cmim_array_4_1_1_1) to the dummies and the substrate, from the top plates beside the dummy ring, in the ``cmim_array_ratio`` bench of the ``signoff/primitives.toml`` run in ``.ci/run`` at commit 60bae25. So the 2.5 fF budget is not met by the arrays as drawn, and the stages must be sized on the extracted parasitic.

Findings of the fourth review
=============================

The fourth review read the landed arrays, rings and rule checks against the plan, and then the changed plan against the next issues. Its findings bear on the floating-gate stages, of which the inverters 1/4 and 3/4 (quarter_inverter and three_quarter_inverter) are now built as blocks.

.. list-table::
   :header-rows: 1
   :widths: 3 30 32 35

   * - No.
     - Finding
     - Fix in the plan
     - Status
   * - F1
     - The arrays alone put 4.0 fF (2:1) and 7.8 fF (4:1:1:1) on their top plates, so a 2.5 fF budget for a whole gate cannot hold.
     - The stages are sized on the parasitic of their extracted netlists, and only what sizing cannot take out is held small.
     - Built for every floating-gate stage that is laid out. The sizing reads each stage's gate wiring from its extracted block (9.26 fF on each inverter stage, 11.15 fF with the inverter's gate and the switch) and sizes the shared comparator on it, pmos 0.82 um for a VM of 634 mV (Sizing of the adc3 inverters, Extracted gates). ``test_bench_threshold_against_the_model`` in ``tests/test_threshold_extracted.py`` holds the bench's t2 and t6 at tt to the model at the extracted wiring within 5 mV, and the rows ``threshold_t2_tt`` and ``threshold_t6_tt`` of ``signoff/adc3.toml`` read +0.046 and +0.039 LSB in ``signoff run signoff/adc3.toml`` at commit deaebda. The Neurons are sized on their extracted blocks in the same way (9.22 fF of wiring on Neuron.1's gate and 16.31 fF on Neuron.0's), which narrows their pmos to 0.23 and 0.29 um. ``test_neuron_bench_threshold_against_the_model`` holds the neuron_threshold bench at tt to the model within 5 mV at four steps, and every Neuron row at tt read within ±0.026 LSB in ``signoff run signoff/adc3.toml`` at commit dcee356.
   * - F2
     - signoff's lvs refuses both ring cells, which hold no device.
     - Confirmed ``tool:`` rows for the two rings, the ring-closure check in their place, and each ring matched inside the blocks that hold it.
     - Built. ``primitives:lvs:substrate_ring`` and ``primitives:lvs:nwell_ring`` stand as ``tool:`` rows. quarter_inverter_ring is matched inside quarter_inverter by the lvs of ``signoff/adc3.toml``.
   * - F3
     - The gate must leave the array's gap to reach an inverter beside the array, which a ban on every route under an array forbids.
     - The gate is the one route allowed under an array, on Metal1 or Metal2 under dummy units.
     - Built in quarter_inverter, three_quarter_inverter, neuron1 and neuron0. ``test_gate_is_the_only_route_under_the_array`` in ``tests/test_block.py`` holds, for every stage, that the block puts nothing but the gate's Metal2 under the array's plates. Sizing of the adc3 inverters gives the route's wiring by net (2.41 fF to VSS, 0.56 fF to VDD, 0.11 fF to OUT, 0.03 fF to VIN_UP and 0.02 fF to RESETB on each stage).
   * - F4
     - Every exit from the arrays' gaps passes under an input strip or bus.
     - The gate crosses its own stage's input once, at a right angle, and the report shows the coupling.
     - Built in every stage. cmim_array_4_1_1_1 was rearranged so that TOP leaves through a gap beside the west dummies, and ``test_gate_crosses_its_input_once_at_a_right_angle`` holds, for every stage, one crossing of A's Metal4 strip and none of any bus or of another terminal's strip. The route adds 0.03 fF from the gate to VIN_UP over the array's own 1.43 fF, and Sizing of the adc3 inverters shows the whole 1.46 fF moving t2 by +4.75 mV and t6 by −3.78 mV at tt. It adds to the input's weight, which the sizing takes out.
   * - F5
     - ``signoff extract`` in ``make`` would stop the build of an lvs fault, which then counts as not caught.
     - Extraction has its own target, ``make extracted``, which ``make check`` calls.
     - Built. The faults check of ``signoff/adc3.toml`` catches refresh_switch_open by lvs, and that of ``signoff/primitives.toml`` catches strap_open, both built with plain ``make``.
   * - F6
     - Listing the ring as a cell of ``adc3.toml`` would bring back the lvs refusal with no row to cover it.
     - The block's netlist gives a ring no X line, and the configuration does not list it.
     - Built. ``signoff/adc3.toml`` lists quarter_inverter, three_quarter_inverter, inverter_comparator, inverter_buffer, cmim_array_2_1 and reset_switch_p, and ``test_netlist_is_the_expected_one`` holds the block's netlist line by line.
   * - F7
     - guard_ring_broken cannot be caught on the block, because the ring-closure check reads only ring descriptions.
     - The check reads a block description too, checks each ring instance in the block's coordinates, and proves that the instances meant to be inside lie in its inner box.
     - Built. The planted fault guard_ring_broken runs the block mode on quarter_inverter.
   * - F8
     - A 10% spread of the 2:1 stages' parasitic moves their thresholds by 3.1 mV.
     - What sizing cannot take out is held under 0.03 LSB at the input.
     - Not met. Sizing of the adc3 inverters gives 9.7 fF (inverter 1/4) and 9.0 fF (inverter 3/4) of gate parasitic that does not scale with the units, which moves the thresholds by up to −5.5 mV (0.037 LSB) with the units at cap_bcs and +4.6 mV (0.030 LSB) at cap_wcs. The couplings to nets that move in evaluation (OUT, RESETB) stay under 0.01 LSB. ``test_cap_corner_remainder_is_small`` in ``tests/test_threshold_extracted.py`` fails on it and stands as ``miss:adc3:cap_corner_remainder`` in ``signoff/pending``. Neuron.1 has 8.31 fF that does not scale, which moves t2 by +5.16 mV (+0.034 LSB) at cap_bcs, and stands as ``miss:adc3:neuron1_cap_corner_remainder`` (``test_neuron_cap_corner_remainder_is_small``). Neuron.0 has 12.97 fF, but its input has four units, so a fF on its gate moves its thresholds half as far (about 2.9 mV against 5.8 mV), and it stays at +0.027 LSB. The wiring to a Neuron's regenerated inputs moves single steps by at most −0.026 LSB (V12B of Neuron.1 at t2). The threshold rows at every corner hold regardless (t2 within +0.62 LSB at sf_cold, 125 °C, in the run at commit deaebda, and every Neuron step within −0.613 LSB in the run at commit dcee356).

Findings of the fifth review
============================

The fifth review read the plan's assembly of adc3 (the samplers, the clock phases, the logic leaves, the regeneration chains, the encoder, the output stage and the top). Each of its three findings concerns a part that is not built yet, so each row names the pending row that stands until the covering bench or test exists.

.. list-table::
   :header-rows: 1
   :widths: 3 30 32 35

   * - No.
     - Finding
     - Fix in the plan
     - Status
   * - G1
     - The CI budget counted conversions only, and missed the temperature points of the ``at`` rows, the faults' reruns, the 100 us drift hold and the 20 us park.
     - Simulated periods are counted at each bench's step, over every ``at`` point, fault rerun, hold and long-high conversion. Parked current comes from an operating point and drift from a quiet hold, each compared once with the full transient, and the spec faults target tt rows.
     - Not built. The budget test comes with the first extracted ramp: ``unbuilt:adc3:bench/ramp``, ``unbuilt:adc3:bench/park`` and ``unbuilt:adc3:bench/drift``.
   * - G2
     - A decision-driven net that couples into Vin_up closes a loop through the stage that made the decision (V12B at t4, V14B at t2, V34B at t6), which can latch code 5 or 1 at the 3-to-4 step.
     - Vin_up and Vin_down run in a channel of their own between VSS tracks, no decision-driven net crosses them or a floating gate, and the ramp drives VIN through the datasheet's source resistance.
     - Not built. The test that reads the extracted adc3 for such a coupling and the encoder bench on the extracted top come with the top and the encoder: ``unbuilt:adc3:cell/top`` and ``unbuilt:adc3:cell/encoder``. The largest source resistance comes with the samplers: ``unbuilt:adc3:cell/refresh``.
   * - G3
     - Settling to 0.1 LSB with the kicks cannot hold for VIN within about 1 mV of t2, t4 and t6, where a stage decides late and its regenerated node kicks Vin_down near the end of the evaluation.
     - Settling is held for VIN more than 2 mV from those steps. Closer, the codes are judged by the encoder bench, with a hand proof that every late kick is upward and masked.
     - Not built. The sampler_settling bench and the hand proof come with the samplers (``unbuilt:adc3:cell/refresh``), and the encoder bench with the encoder (``unbuilt:adc3:cell/encoder``).
