"""Inverters: one nmos and one pmos stack with the gates joined in the gap."""

from __future__ import annotations

from ..description import Inverter
from . import stack
from .devices import DeviceShape
from .drawing import Drawing


def roles(cell: Inverter) -> dict:
    """Odd bars carry the output, even bars go to the rails."""
    return {"nmos": ["Y" if i % 2 else "VSS" for i in range(cell.nmos.fingers + 1)],
            "pmos": ["Y" if i % 2 else "VDD" for i in range(cell.pmos.fingers + 1)]}


def drawing(cell: Inverter, shapes: dict[str, DeviceShape]) -> Drawing:
    stack.same_fingers(cell)
    return stack.drawing(cell, shapes, roles(cell), "joined")
