from dendrite import Block, Instance

# The phases of both clock edges, from CLK alone. Each delay is two delay cells in series, which keeps
# the polarity and averages their slow rise and quick fall. RESET is released by CLK itself through the
# NOR, and SAMPLE follows one delay later. On the falling edge LATCH falls first, SAMPLE one delay
# later, and RESET only once the second delay has passed as well. RESET and RESETB each come from a
# strong driver behind a smaller one, because their edges must stay under 100 ps on the route.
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
        Instance("reset_driver", "logic_driver", order=10),
        Instance("reset", "logic_driver_strong", order=11),
        Instance("resetb_driver", "logic_driver", order=12),
        Instance("resetb", "logic_driver_strong", order=13),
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
        "RELEASE": ("release.Y", "reset_driver.A"),
        "RELEASEB": ("reset_driver.Y", "reset.A", "resetb_driver.A"),
        "RELEASE_BUFFERED": ("resetb_driver.Y", "resetb.A"),
        "RESET": ("reset.Y",),
        "RESETB": ("resetb.Y",),
        "VDD": tuple(f"{name}.VDD" for name in ("clock", "latch", "first_a", "first_b", "sample", "sampleb",
                                                "second_a", "second_b", "late", "release", "reset_driver", "reset",
                                                "resetb_driver", "resetb")),
        "VSS": tuple(f"{name}.VSS" for name in ("clock", "latch", "first_a", "first_b", "sample", "sampleb",
                                                "second_a", "second_b", "late", "release", "reset_driver", "reset",
                                                "resetb_driver", "resetb")),
    },
)
