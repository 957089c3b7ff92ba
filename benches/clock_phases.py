"""Order margins, reset edges and delays of the clock phases, from clock_phases.sp."""

import os
import sys
from pathlib import Path

from stage_threshold import Garbled, read_pairs

DATA = "clock_phases.txt"

# 50% crossings of each phase on the rising and the falling edge of CLK
RISING = ["clk_rise", "latch_rise", "sample_rise", "sampleb_fall", "resetb_rise", "reset_fall"]
FALLING = ["clk_fall", "latch_fall", "sample_fall", "sampleb_rise", "resetb_fall", "reset_rise"]
EDGES = ["resetb_rise_edge", "resetb_fall_edge", "reset_rise_edge", "reset_fall_edge"]
NAMES = [f"{name}_ps" for name in RISING + FALLING + EDGES]


def read(path: Path) -> dict[str, float]:
    # the deck leaves a name alone when its measure found no crossing
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 1 and words[0] in NAMES:
            raise Garbled(f"{words[0]} has no value, so that phase never crosses")

    values = read_pairs(path, NAMES)
    for name in EDGES:
        if values[f"{name}_ps"] <= 0:
            raise Garbled(f"{name}_ps is {values[f'{name}_ps']:g}, not a positive time")
    return values


def load() -> dict[str, float] | None:
    """The bench's data file from the run's folder, or None once the reason is printed."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("clock_phases: SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    path = Path(folder) / DATA
    try:
        return read(path)
    except OSError as error:
        print(f"clock_phases: cannot read {path}: {error}", file=sys.stderr)
    except Garbled as error:
        print(f"clock_phases: {path}: {error}", file=sys.stderr)
    return None


def figures(values: dict[str, float]) -> dict[str, float]:
    def at(name: str) -> float:
        return values[f"{name}_ps"]

    # the samplers connect on the earlier of their two enables and return on the later
    connect = min(at("sample_rise"), at("sampleb_fall"))
    return_first = min(at("sample_fall"), at("sampleb_rise"))
    return_last = max(at("sample_fall"), at("sampleb_rise"))
    reset_closes = min(at("resetb_fall"), at("reset_rise"))

    found = {
        "pmos_release_margin_ps": connect - at("resetb_rise"),
        "nmos_release_margin_ps": connect - at("reset_fall"),
        "latch_margin_ps": return_first - at("latch_fall"),
        "reset_margin_ps": reset_closes - return_last,
    }
    for phase in ("resetb", "reset"):
        rise, fall = at(f"{phase}_rise_edge"), at(f"{phase}_fall_edge")
        found[f"{phase}_edge_ps"] = max(rise, fall)
        found[f"{phase}_rise_edge_ps"] = rise
        found[f"{phase}_fall_edge_ps"] = fall

    # delays from CLK, each phase on each edge
    delays = {}
    for clock, phases in (("clk_rise", RISING[1:]), ("clk_fall", FALLING[1:])):
        for phase in phases:
            delays[f"{phase}_delay_ps"] = at(phase) - at(clock)
    found["largest_delay_ps"] = max(delays.values())
    found.update(delays)
    return found


def main() -> int:
    values = load()
    if values is None:
        return 1
    for name, value in figures(values).items():
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
