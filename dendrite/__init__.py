"""dendrite-cells: IHP SG13G2 1.2 V layout primitives."""

from .description import Cell, DescriptionError, Inverter, Mos, TransmissionGate, load, load_all

__all__ = ["Cell", "DescriptionError", "Inverter", "Mos", "TransmissionGate", "load", "load_all"]
