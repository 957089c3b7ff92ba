"""Layout of every cell family as a Drawing, which dendrite.magic turns into Tcl."""

from __future__ import annotations

from ..description import Cell, CmimArray, Inverter, Ring, TransmissionGate
from . import cmim_array, inverter, ring, transmission_gate
from .devices import DeviceShape
from .drawing import Drawing


def drawing_for(cell: Cell, shapes: dict[str, DeviceShape]) -> Drawing:
    if isinstance(cell, Ring):
        return ring.drawing(cell)
    if isinstance(cell, CmimArray):
        return cmim_array.drawing(cell)
    if isinstance(cell, Inverter):
        return inverter.drawing(cell, shapes)
    if isinstance(cell, TransmissionGate):
        return transmission_gate.drawing(cell, shapes)
    raise ValueError(f"{cell.source}: no layout writer for {type(cell).__name__}")
