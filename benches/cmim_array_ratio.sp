* cmim_array_ratio: coupling of each terminal of the cap arrays to the common top plate

* each top plate driven, every other port held at 0 V through a source of its own
VTOP2 top2 0 dc 0 ac 1
VA2 a2 0 0
VB2 b2 0 0
XARRAY2 top2 a2 b2 0 cmim_array_2_1

VTOP4 top4 0 dc 0 ac 1
VA4 a4 0 0
VB4 b4 0 0
VC4 c4 0 0
VD4 d4 0 0
XARRAY4 top4 a4 b4 c4 d4 0 cmim_array_4_1_1_1

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* coupling of a terminal is the current its source takes from the driven top plate
let a2 = 1e15 * mag(i(va2)) / omega
let b2 = 1e15 * mag(i(vb2)) / omega
let top2 = 1e15 * mag(i(vtop2)) / omega
let a4 = 1e15 * mag(i(va4)) / omega
let b4 = 1e15 * mag(i(vb4)) / omega
let c4 = 1e15 * mag(i(vc4)) / omega
let d4 = 1e15 * mag(i(vd4)) / omega
let top4 = 1e15 * mag(i(vtop4)) / omega

* ratio errors against the unit counts, in percent
let array_2_1_ratio_error_pct = 100 * (a2 / b2 / 2 - 1)
let array_4_1_1_1_b_error_pct = 100 * (a4 / b4 / 4 - 1)
let array_4_1_1_1_c_error_pct = 100 * (a4 / c4 / 4 - 1)
let array_4_1_1_1_d_error_pct = 100 * (a4 / d4 / 4 - 1)

* worst of the three, sign kept
let array_4_1_1_1_ratio_error_pct = array_4_1_1_1_b_error_pct
if abs(array_4_1_1_1_c_error_pct) > abs(array_4_1_1_1_ratio_error_pct)
  let array_4_1_1_1_ratio_error_pct = array_4_1_1_1_c_error_pct
end
if abs(array_4_1_1_1_d_error_pct) > abs(array_4_1_1_1_ratio_error_pct)
  let array_4_1_1_1_ratio_error_pct = array_4_1_1_1_d_error_pct
end

* top plate to everything but the terminals (dummies, substrate)
let array_2_1_top_parasitic_ff = top2 - a2 - b2
let array_4_1_1_1_top_parasitic_ff = top4 - a4 - b4 - c4 - d4

let array_2_1_a_ff = a2
let array_2_1_b_ff = b2
let array_4_1_1_1_a_ff = a4
let array_4_1_1_1_b_ff = b4
let array_4_1_1_1_c_ff = c4
let array_4_1_1_1_d_ff = d4
echo array_2_1_a_ff = $&array_2_1_a_ff
echo array_2_1_b_ff = $&array_2_1_b_ff
echo array_2_1_ratio_error_pct = $&array_2_1_ratio_error_pct
echo array_2_1_top_parasitic_ff = $&array_2_1_top_parasitic_ff
echo array_4_1_1_1_a_ff = $&array_4_1_1_1_a_ff
echo array_4_1_1_1_b_ff = $&array_4_1_1_1_b_ff
echo array_4_1_1_1_c_ff = $&array_4_1_1_1_c_ff
echo array_4_1_1_1_d_ff = $&array_4_1_1_1_d_ff
echo array_4_1_1_1_b_error_pct = $&array_4_1_1_1_b_error_pct
echo array_4_1_1_1_c_error_pct = $&array_4_1_1_1_c_error_pct
echo array_4_1_1_1_d_error_pct = $&array_4_1_1_1_d_error_pct
echo array_4_1_1_1_ratio_error_pct = $&array_4_1_1_1_ratio_error_pct
echo array_4_1_1_1_top_parasitic_ff = $&array_4_1_1_1_top_parasitic_ff
.endc

.end
