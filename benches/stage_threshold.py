"""Thresholds, their errors and the release steps of the inverter 1/4 and 3/4 stages, from stage_threshold.sp."""

import math
import os
import sys
from pathlib import Path

from threshold_deck import STAGE, Bench, code_keys, keys

LSB_MV = 150.0
SMALLEST_RANGE = 2**14

# stage in the data file, figure prefix, ideal threshold as a fraction of VDD
STAGES = [("quarter", "t2", 0.25), ("three_quarter", "t6", 0.75)]


class Garbled(Exception):
    pass


def read_pairs(path: Path, names: list[str]) -> dict[str, float]:
    """Every name once with a finite number, one pair a line, and nothing else."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise Garbled(f"line {number} is not a name and a value: {line!r}")
        name, text = words
        if name not in names:
            raise Garbled(f"line {number} has an unknown name {name!r}")
        if name in values:
            raise Garbled(f"{name} is given twice")
        try:
            value = float(text)
        except ValueError:
            raise Garbled(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise Garbled(f"{name} is {text}")
        values[name] = value

    missing = [name for name in names if name not in values]
    if missing:
        raise Garbled(f"missing {', '.join(missing)}")
    return values


def read(path: Path, names: list[str], codes: list[str]) -> dict[str, float]:
    values = read_pairs(path, names)
    for name in codes:
        if values[name] != int(values[name]):
            raise Garbled(f"{name} is not a whole code: {values[name]}")
    if values["supply_v"] <= 0:
        raise Garbled(f"supply of {values['supply_v']} V")
    if values["codes"] < SMALLEST_RANGE:
        raise Garbled(f"{values['codes']:g} codes is fewer than 14 bisection steps")
    return values


def load(bench: Bench) -> dict[str, float] | None:
    """The bench's data file from the run's folder, or None once the reason is printed."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench.name}: SIGNOFF_DIR is not set", file=sys.stderr)
        return None
    path = Path(folder) / bench.data
    try:
        return read(path, keys(bench), code_keys(bench))
    except OSError as error:
        print(f"{bench.name}: cannot read {path}: {error}", file=sys.stderr)
    except Garbled as error:
        print(f"{bench.name}: {path}: {error}", file=sys.stderr)
    return None


class OutOfRange(ValueError):
    """OUT does not fall through VDD/2 between 0 V and VDD in."""


def threshold_mv(values: dict[str, float], name: str) -> float:
    """The input at which the instance's OUT falls through VDD/2, or a ValueError when the search did not close."""
    supply = values["supply_v"]
    low, high = values[f"{name}_out_at_zero_v"], values[f"{name}_out_at_vdd_v"]
    if not (low > supply / 2 and high < supply / 2):
        raise OutOfRange(f"OUT is {low:g} V at 0 V in and {high:g} V at VDD in, so it never switches in the range")

    below, above = values[f"{name}_below_code"], values[f"{name}_above_code"]
    if not (0 <= below and above <= values["codes"]):
        raise ValueError(f"codes {below:g} and {above:g} lie outside 0 to {values['codes']:g}")
    if above - below != 1:
        raise ValueError(f"the bisection ended on codes {below:g} and {above:g}, not on one step")
    return 1000 * supply * (below + above) / 2 / values["codes"]


def stage_figures(values: dict[str, float], stage: str, fraction: float) -> dict[str, float]:
    """The stage's threshold, its error and its release step, or a ValueError when the search did not close."""
    threshold = threshold_mv(values, stage)
    return {
        "mv": threshold,
        "error_lsb": (threshold - 1000 * values["supply_v"] * fraction) / LSB_MV,
        "release_mv": values[f"{stage}_release_mv"],
    }


def main() -> int:
    values = load(STAGE)
    if values is None:
        return 1

    # a stage that fails prints nothing, and the other one still prints
    status = 0
    for stage, prefix, fraction in STAGES:
        try:
            figures = stage_figures(values, stage, fraction)
        except ValueError as error:
            print(f"stage_threshold: {stage}_inverter: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{prefix}_mv = {figures['mv']:.4f}")
        print(f"{prefix}_error_lsb = {figures['error_lsb']:.5f}")
        print(f"{prefix}_release_mv = {figures['release_mv']:.4f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
