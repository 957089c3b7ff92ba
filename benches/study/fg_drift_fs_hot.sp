Floating-gate drift of a 3-unit comparator with CLK held high, fs_hot
* Run from this folder with the kit's .spiceinit copied beside the deck:
*   cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b fg_drift_fs_hot.sp

.lib cornerMOSlv.lib mos_fs
.lib cornerCAP.lib cap_bcs
.temp 125

vdd vdd 0 1.32
vfixed fixed 0 1.32

* gate parked at VDD
xc_vdd1 gate_vdd fixed cap_cmim w=5.8e-6 l=5.8e-6 m=1
xc_vdd2 gate_vdd fixed cap_cmim w=5.8e-6 l=5.8e-6 m=1
xc_vdd3 gate_vdd fixed cap_cmim w=5.8e-6 l=5.8e-6 m=1
xn_vdd out_vdd gate_vdd 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xp_vdd out_vdd gate_vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xreset_vdd gate_vdd vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* same gate started at its switching point
* 0.624 V is the VM of this inverter at fs_hot, printed by the DC sweep below.
* It is the state of a comparator whose input sits on its threshold.
xc_vm1 gate_vm fixed cap_cmim w=5.8e-6 l=5.8e-6 m=1
xc_vm2 gate_vm fixed cap_cmim w=5.8e-6 l=5.8e-6 m=1
xc_vm3 gate_vm fixed cap_cmim w=5.8e-6 l=5.8e-6 m=1
xn_vm out_vm gate_vm 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xp_vm out_vm gate_vm vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1
xreset_vm gate_vm vdd vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1

* driven copy for VM
vprobe probe 0 0.6
xn_probe out_probe probe 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xp_probe out_probe probe vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1

.ic v(gate_vdd)=1.32 v(gate_vm)=0.624

.control
set num_threads=1
set rndseed=1

dc vprobe 0 1.32 0.0005
let difference = v(out_probe) - v(probe)
meas dc vm when difference=0

* Reset switch is already off at t = 0, so only leakage moves the gates.
tran 50n 100u 0 50n
meas tran vdd_0 find v(gate_vdd) at=0
meas tran vdd_250n find v(gate_vdd) at=250n
meas tran vdd_10u find v(gate_vdd) at=10u
meas tran vdd_100u find v(gate_vdd) at=100u
meas tran vm_0 find v(gate_vm) at=0
meas tran vm_250n find v(gate_vm) at=250n
meas tran vm_10u find v(gate_vm) at=10u
meas tran vm_100u find v(gate_vm) at=100u

* threshold shift at VIN for the 2:1 coupling
* Cp of 2.5 fF is the plan's budget for a floating gate.
let unit = @c.xc_vdd1.c1[capacitance]
let parasitic = 2.5e-15
let gain = (3*unit + parasitic)/(2*unit)

let shift_vdd_250n = (vdd_250n - vdd_0)*1000
let shift_vdd_10u = (vdd_10u - vdd_0)*1000
let shift_vdd_100u = (vdd_100u - vdd_0)*1000
let shift_vm_250n = (vm_250n - vm_0)*1000
let shift_vm_10u = (vm_10u - vm_0)*1000
let shift_vm_100u = (vm_100u - vm_0)*1000

echo
echo "gate shift in mV, and threshold shift at VIN in mV and in LSB of 150 mV"
print unit gain
print shift_vdd_250n shift_vdd_10u shift_vdd_100u
print shift_vdd_250n*gain shift_vdd_10u*gain shift_vdd_100u*gain
print shift_vdd_100u*gain/150
print shift_vm_250n shift_vm_10u shift_vm_100u
print shift_vm_250n*gain shift_vm_10u*gain shift_vm_100u*gain
print shift_vm_100u*gain/150
.endc

.end
