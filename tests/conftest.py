import os
import shutil
from pathlib import Path

import pytest

from dendrite import load, magic

DOCUMENTED_PORTS = {
    "Inverter": ["A", "Y", "VDD", "VSS"],
    "TransmissionGate": ["A", "B", "EN", "ENB", "VDD", "VSS"],
    "SubstrateRing": ["VSS", "VDD"],
    "NwellRing": ["VDD", "VSS"],
    "ResetSwitch": ["RESETB", "D", "VDD"],
    "NmosResetSwitch": ["RESET", "D", "VSS"],
}


LOGIC_PORTS = {
    "inverter": ["A", "Y", "VDD", "VSS"],
    "nor2": ["A", "B", "Y", "VDD", "VSS"],
}


def documented_ports(cell) -> list[str]:
    # an array's ports are its top plate, its terminals in order and the dummies' net
    if type(cell).__name__ == "CmimArray":
        return ["TOP", *(name for name, _ in cell.terminals), "VSS"]
    if type(cell).__name__ == "LogicGate":
        return LOGIC_PORTS[cell.function]
    return DOCUMENTED_PORTS[type(cell).__name__]


@pytest.fixture(scope="session")
def magic_ready():
    # a missing tool or kit fails the test, never skips it
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rcfile = Path(os.path.expandvars(magic.MAGICRC))
    if not rcfile.is_file():
        pytest.fail(f"no magicrc at {rcfile}, check PDK_ROOT")


@pytest.fixture(scope="session")
def primitive_shapes(magic_ready, tmp_path_factory):
    """Every primitive, by name, with the generator's shapes of all their devices."""
    paths = sorted((Path(__file__).resolve().parents[1] / "cells" / "primitives").glob("*.py"))
    cells = {path.stem: load(path) for path in paths}
    devices = [mos for cell in cells.values() for mos in cell.devices().values()]
    return cells, magic.device_shapes(devices, tmp_path_factory.mktemp("devices"))
