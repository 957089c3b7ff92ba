"""Thresholds of the Neurons and inverter stages, with distances, release steps and excursions, from neuron_threshold.sp."""

import sys

from stage_threshold import LSB_MV, OutOfRange, load, threshold_mv
from threshold_deck import NEURON, Instance

# A gate must sit back on its rail once its reset has closed, so a peak further inside than this
# means the reset never closed or the deck read the wrong node.
PARKED_MV = 1.0

# Neuron instance, its ideal threshold in eighths of VDD
NEURONS = [("neuron1_t2", 2), ("neuron1_t6", 6), ("neuron0_t1", 1), ("neuron0_t3", 3), ("neuron0_t5", 5),
           ("neuron0_t7", 7)]

# The instances of a block are in one state until the inputs move, so the deck takes each release step from one.
RELEASES = [("neuron1", "neuron1_t2"), ("neuron0", "neuron0_t1")]

# inverter instance, its step
INVERTERS = [("quarter", "t2"), ("three_quarter", "t6")]

# step, the Neuron.1 and inverter instances that both decide it
DISTANCES = [("t2", "neuron1_t2", "quarter"), ("t6", "neuron1_t6", "three_quarter")]


def blocks() -> dict[str, list[Instance]]:
    found = {}
    for instance in NEURON.instances:
        found.setdefault(instance.cell.removesuffix("_inverter"), []).append(instance)
    return found


def excursion_mv(values: dict[str, float], instances: list[Instance]) -> float:
    """The furthest any of the gates moves past its park rail from the read-out on, in either bracketing run."""
    moves = []
    for instance in instances:
        for run, level in (("zero", "0 V"), ("vdd", "VDD")):
            moved = values[f"{instance.name}_excursion_at_{run}_mv"]
            if moved < -PARKED_MV:
                raise ValueError(f"the gate of {instance.name} stays {-moved:.3f} mV inside its rail after "
                                 f"the reset closes, with the input at {level}")
            moves.append(moved)

    # a gate that only returns to its rail reads a few microvolts either side of it, printed as zero
    return max(0.0, *moves)


def main() -> int:
    values = load(NEURON)
    if values is None:
        return 1
    supply = values["supply_v"]

    # A threshold outside 0 to VDD is a result of the run, not a broken run: it prints nothing, so its
    # rows fail for want of a value, and the other seven still count. signoff drops every figure of a
    # post script that exits non-zero, which would hide a planted fault that moves one step off the range.
    # A search that did not close means the deck went wrong, and fails the run.
    thresholds = {}
    status = 0
    for instance in NEURON.instances:
        try:
            thresholds[instance.name] = threshold_mv(values, instance.name)
        except OutOfRange as error:
            print(f"neuron_threshold: {instance.name}: {error}", file=sys.stderr)
        except ValueError as error:
            print(f"neuron_threshold: {instance.name}: {error}", file=sys.stderr)
            status = 1

    for name, eighths in NEURONS:
        if name in thresholds:
            print(f"{name}_mv = {thresholds[name]:.4f}")
            print(f"{name}_error_lsb = {(thresholds[name] - 1000 * supply * eighths / 8) / LSB_MV:.5f}")
    for block, name in RELEASES:
        print(f"{block}_release_mv = {values[f'{name}_release_mv']:.4f}")
    for name, step in INVERTERS:
        if name in thresholds:
            print(f"{name}_{step}_mv = {thresholds[name]:.4f}")
    for step, neuron, inverter in DISTANCES:
        if neuron in thresholds and inverter in thresholds:
            print(f"{step}_distance_mv = {thresholds[neuron] - thresholds[inverter]:.4f}")

    for block, instances in blocks().items():
        try:
            print(f"{block}_excursion_mv = {excursion_mv(values, instances):.4f}")
        except ValueError as error:
            print(f"neuron_threshold: {block}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
