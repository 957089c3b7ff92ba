"""dendrite-cells: IHP SG13G2 1.2 V layout primitives."""

from .description import (Cell, CmimArray, DescriptionError, Inverter, Mos, NwellRing, SubstrateRing,
                          TransmissionGate, load, load_all)

__all__ = ["Cell", "CmimArray", "DescriptionError", "Inverter", "Mos", "NwellRing", "SubstrateRing",
           "TransmissionGate", "load", "load_all"]
