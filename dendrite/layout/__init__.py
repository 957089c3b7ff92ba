"""Layout of every cell family as a Drawing, which dendrite.magic turns into Tcl."""

from __future__ import annotations

from ..description import Cell, CmimArray, Inverter, LogicGate, NmosResetSwitch, ResetSwitch, Ring, TransmissionGate
from . import cmim_array, inverter, logic, reset_switch, ring, transmission_gate
from .devices import DeviceShape
from .drawing import Drawing, pins_hold_via1


def drawing_for(cell: Cell, shapes: dict[str, DeviceShape]) -> Drawing:
    if isinstance(cell, Ring):
        result = ring.drawing(cell)
    elif isinstance(cell, CmimArray):
        result = cmim_array.drawing(cell)
    elif isinstance(cell, Inverter):
        result = inverter.drawing(cell, shapes)
    elif isinstance(cell, LogicGate):
        result = logic.drawing(cell, shapes)
    elif isinstance(cell, TransmissionGate):
        result = transmission_gate.drawing(cell, shapes)
    elif isinstance(cell, (ResetSwitch, NmosResetSwitch)):
        result = reset_switch.drawing(cell, shapes)
    else:
        raise ValueError(f"{cell.source}: no layout writer for {type(cell).__name__}")

    # a block lands its via stacks on the leaf's Metal1 pins
    pins_hold_via1(result, cell.source)
    return result
