from dendrite import Block, Instance

# The inverter 3/4: quarter_inverter with its B unit on REFERENCE instead of VDD. The driver holds
# REFERENCE at VDD in refresh and pulls it to ground once SAMPLE rises. The comparator, switch and
# ring are placed as in quarter_inverter, so the gate takes the same route, and the driver sits east
# of the array, outside the ring.
#
# The driver is inverter_buffer (nmos 0.40/0.13 um, pmos 0.54/0.13 um) and drives one 51 fF unit and
# 15 fF of wiring. In a run of benches/study/reference_settling.sp on the build of commit 00066aa (ss,
# 125 C, 1.08 V), the reference came within 1 mV of ground 2.10 ns after SAMPLE rose into a lumped
# 70 fF and 1.53 ns in the extracted stage, and within 1 mV of VDD 3.17 ns and 2.39 ns after SAMPLE
# fell, all short beside the 250 ns phases at 2 MS/s. A 1 mV error on the reference moves the
# threshold by 0.5 mV, because the unit has half the weight of VIN_UP.
cell = Block(
    "three_quarter_inverter",
    port_order=("VIN_UP", "SAMPLE", "RESETB", "OUT", "VDD", "VSS"),
    row_height=40.0,
    space=1.0,
    gate="GATE",
    instances=(
        Instance("ring", "quarter_inverter_ring", row=0, order=0),
        Instance("array", "cmim_array_2_1", row=0, order=1),
        Instance("driver", "inverter_buffer", row=0, order=2),
        Instance("reset", "reset_switch_p", inside="ring", order=0),
        Instance("inverter", "inverter_comparator", inside="ring", order=1, orientation="FN"),
    ),
    nets={
        "GATE": ("array.TOP", "inverter.A", "reset.D"),
        "VIN_UP": ("array.A",),
        "REFERENCE": ("array.B", "driver.Y"),
        "SAMPLE": ("driver.A",),
        "RESETB": ("reset.RESETB",),
        "OUT": ("inverter.Y",),
        "VDD": ("driver.VDD", "inverter.VDD", "reset.VDD", "ring.VDD"),
        "VSS": ("array.VSS", "driver.VSS", "inverter.VSS", "ring.VSS"),
    },
)
