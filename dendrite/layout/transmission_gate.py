"""Transmission gates: nmos and pmos in parallel, EN under the nmos and ENB over the pmos."""

from __future__ import annotations

from ..description import TransmissionGate
from . import stack
from .devices import DeviceShape
from .drawing import Drawing


def roles(cell: TransmissionGate) -> dict:
    return {"nmos": ["B" if i % 2 else "A" for i in range(cell.nmos.fingers + 1)],
            "pmos": ["B" if i % 2 else "A" for i in range(cell.pmos.fingers + 1)]}


def drawing(cell: TransmissionGate, shapes: dict[str, DeviceShape]) -> Drawing:
    stack.same_fingers(cell)
    return stack.drawing(cell, shapes, roles(cell), "apart")
