from dendrite import Block, Instance

# The phases of both clock edges, from CLK alone. Each delay is two delay cells in series, which keeps
# the polarity and averages their slow rise and quick fall. RESET is released by CLK itself through the
# NOR, and SAMPLE follows one delay later. On the falling edge LATCH falls first, SAMPLE one delay
# later, and RESET only once the second delay has passed as well. RESET and RESETB are each driven
# through a taper of a logic_driver and a strong driver, so that their edges stay under 100 ps on the
# route, where the channel below the row adds several fF to every net between the leaves.
cell = Block(
    "clock_phases",
    port_order=("CLK", "LATCH", "SAMPLE", "SAMPLEB", "RESETB", "RESET", "VDD", "VSS"),
    row_height=10.0,
    space=0,
    instances=(
        Instance("clock", "logic_inverter", order=0),
        Instance("latch", "logic_driver", order=1),
        Instance("first_a", "logic_delay", order=2),
        Instance("first_b", "logic_delay", order=3),
        Instance("sample", "logic_driver", order=4),
        Instance("sampleb", "logic_driver", order=5),
        Instance("second_a", "logic_delay", order=6),
        Instance("second_b", "logic_delay", order=7),
        Instance("late", "logic_inverter", order=8),
        Instance("release", "logic_nor2", order=9),
        Instance("release_driver", "logic_driver", order=10),
        Instance("resetb_driver", "logic_driver", order=11),
        Instance("resetb", "logic_driver_strong", order=12),
        Instance("reset_buffer", "logic_driver", order=13),
        Instance("reset_driver", "logic_driver", order=14),
        Instance("reset", "logic_driver_strong", order=15),
    ),
    nets={
        "CLK": ("clock.A", "release.A"),
        "CLKB": ("clock.Y", "latch.A", "first_a.A"),
        "LATCH": ("latch.Y",),
        "FIRST_HALF": ("first_a.Y", "first_b.A"),
        "FIRST": ("first_b.Y", "sample.A", "second_a.A"),
        "SAMPLE": ("sample.Y", "sampleb.A"),
        "SAMPLEB": ("sampleb.Y",),
        "SECOND_HALF": ("second_a.Y", "second_b.A"),
        "SECOND": ("second_b.Y", "late.A"),
        "LATE": ("late.Y", "release.B"),
        "RELEASE": ("release.Y", "release_driver.A"),
        "RELEASEB": ("release_driver.Y", "resetb_driver.A", "reset_buffer.A"),
        "RESETB_DRIVE": ("resetb_driver.Y", "resetb.A"),
        "RELEASE_BUFFERED": ("reset_buffer.Y", "reset_driver.A"),
        "RESET_DRIVE": ("reset_driver.Y", "reset.A"),
        "RESET": ("reset.Y",),
        "RESETB": ("resetb.Y",),
        "VDD": tuple(f"{name}.VDD" for name in ("clock", "latch", "first_a", "first_b", "sample", "sampleb",
                                                "second_a", "second_b", "late", "release", "release_driver",
                                                "resetb_driver", "resetb", "reset_buffer", "reset_driver", "reset")),
        "VSS": tuple(f"{name}.VSS" for name in ("clock", "latch", "first_a", "first_b", "sample", "sampleb",
                                                "second_a", "second_b", "late", "release", "release_driver",
                                                "resetb_driver", "resetb", "reset_buffer", "reset_driver", "reset")),
    },
)
