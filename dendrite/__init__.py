"""dendrite-cells: IHP SG13G2 1.2 V layout primitives."""

from .description import (Block, Cell, CmimArray, DescriptionError, Instance, Inverter, LogicGate, Mos,
                          NmosResetSwitch, NwellRing, ResetSwitch, SubstrateRing, TransmissionGate, load, load_all)

__all__ = ["Block", "Cell", "CmimArray", "DescriptionError", "Instance", "Inverter", "LogicGate", "Mos",
           "NmosResetSwitch", "NwellRing", "ResetSwitch", "SubstrateRing", "TransmissionGate", "load", "load_all"]
