"""Thresholds, their errors and the release steps of the inverter 1/4 and 3/4 stages, from stage_threshold.sp."""

import math
import os
import sys
from pathlib import Path

DATA = "stage_threshold.txt"
LSB_MV = 150.0
SMALLEST_RANGE = 2**14

# stage in the data file, figure prefix, ideal threshold as a fraction of VDD
STAGES = [("quarter", "t2", 0.25), ("three_quarter", "t6", 0.75)]
STAGE_KEYS = ["out_at_zero_v", "out_at_vdd_v", "below_code", "above_code", "release_mv"]
KEYS = ["supply_v", "codes"] + [f"{stage}_{key}" for stage, _, _ in STAGES for key in STAGE_KEYS]
CODES = ["codes"] + [f"{stage}_{key}" for stage, _, _ in STAGES for key in ("below_code", "above_code")]


class Garbled(Exception):
    pass


def read(path: Path) -> dict[str, float]:
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2:
            raise Garbled(f"line {number} is not a name and a value: {line!r}")
        name, text = words
        if name not in KEYS:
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

    missing = [name for name in KEYS if name not in values]
    if missing:
        raise Garbled(f"missing {', '.join(missing)}")
    for name in CODES:
        if values[name] != int(values[name]):
            raise Garbled(f"{name} is not a whole code: {values[name]}")
    if values["supply_v"] <= 0:
        raise Garbled(f"supply of {values['supply_v']} V")
    if values["codes"] < SMALLEST_RANGE:
        raise Garbled(f"{values['codes']:g} codes is fewer than 14 bisection steps")
    return values


def stage_figures(values: dict[str, float], stage: str, fraction: float) -> dict[str, float]:
    """The stage's threshold, its error and its release step, or a ValueError when the search did not close."""
    supply = values["supply_v"]
    low, high = values[f"{stage}_out_at_zero_v"], values[f"{stage}_out_at_vdd_v"]
    if not (low > supply / 2 and high < supply / 2):
        raise ValueError(f"OUT is {low:g} V at 0 V in and {high:g} V at VDD in, so it never switches in the range")

    below, above = values[f"{stage}_below_code"], values[f"{stage}_above_code"]
    if not (0 <= below and above <= values["codes"]):
        raise ValueError(f"codes {below:g} and {above:g} lie outside 0 to {values['codes']:g}")
    if above - below != 1:
        raise ValueError(f"the bisection ended on codes {below:g} and {above:g}, not on one step")

    threshold_mv = 1000 * supply * (below + above) / 2 / values["codes"]
    return {
        "mv": threshold_mv,
        "error_lsb": (threshold_mv - 1000 * supply * fraction) / LSB_MV,
        "release_mv": values[f"{stage}_release_mv"],
    }


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stage_threshold: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    path = Path(folder) / DATA
    try:
        values = read(path)
    except OSError as error:
        print(f"stage_threshold: cannot read {path}: {error}", file=sys.stderr)
        return 1
    except Garbled as error:
        print(f"stage_threshold: {path}: {error}", file=sys.stderr)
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
