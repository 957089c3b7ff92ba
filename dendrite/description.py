"""Cell descriptions: devices, sizes, ports and placement, checked before anything is written."""

from __future__ import annotations

import runpy
from dataclasses import dataclass
from pathlib import Path
from typing import ClassVar

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
GRID_UM = 0.005
# the kit's Magic generator rounds transistor W and L to 10 nm, which LVS then sees
DEVICE_GRID_UM = 0.01
MIN_W_UM = 0.15
MIN_L_UM = 0.13
TT_VDD = 1.2


class DescriptionError(ValueError):
    """A description that can't be built. Names the file and the field."""

    def __init__(self, source: str, field_name: str, message: str):
        self.source = source
        self.field = field_name
        super().__init__(f"{source}: {field_name}: {message}")


def on_grid(value: float, grid: float = GRID_UM) -> bool:
    steps = value / grid
    return abs(steps - round(steps)) < 1e-6


@dataclass(frozen=True)
class Mos:
    device: str
    w: float
    l: float
    fingers: int = 1

    @property
    def finger_w(self) -> float:
        return round(self.w / self.fingers, 6)

    @property
    def kind(self) -> str:
        return "nmos" if self.device.endswith("nmos") else "pmos"

    def check(self, source: str, where: str) -> None:
        if self.device not in DEVICES:
            raise DescriptionError(source, f"{where}.device",
                                   f"unknown device {self.device!r}, expected one of {', '.join(DEVICES)}")
        if not isinstance(self.fingers, int) or isinstance(self.fingers, bool) or self.fingers < 1:
            raise DescriptionError(source, f"{where}.fingers", f"{self.fingers!r} is not a whole number of at least 1")
        for name, value, least in (("w", self.w, MIN_W_UM), ("l", self.l, MIN_L_UM)):
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise DescriptionError(source, f"{where}.{name}", f"{value!r} is not a size in um")
            if not on_grid(value):
                raise DescriptionError(source, f"{where}.{name}", f"{value} um is off the {GRID_UM} um grid")
        if self.finger_w < MIN_W_UM - 1e-9:
            raise DescriptionError(source, f"{where}.w",
                                   f"{self.finger_w} um a finger is under the {MIN_W_UM} um minimum")
        if self.l < MIN_L_UM - 1e-9:
            raise DescriptionError(source, f"{where}.l", f"{self.l} um is under the {MIN_L_UM} um minimum")
        if not on_grid(self.finger_w):
            raise DescriptionError(source, f"{where}.w",
                                   f"{self.w} um over {self.fingers} fingers is off the {GRID_UM} um grid")
        if not on_grid(self.l, DEVICE_GRID_UM):
            raise DescriptionError(source, f"{where}.l",
                                   f"{self.l} um is off the {DEVICE_GRID_UM} um grid of the kit's device generator")
        if not on_grid(self.finger_w, DEVICE_GRID_UM):
            raise DescriptionError(source, f"{where}.w",
                                   f"{self.finger_w} um a finger is off the {DEVICE_GRID_UM} um grid of the kit's "
                                   "device generator")


@dataclass
class Cell:
    """Common part of every primitive: its name, kit, ports in order and devices."""

    name: str
    kit: str = KIT
    source: str = "<description>"
    port_order: tuple[str, ...] = ()
    family: ClassVar[str] = "cell"
    required_ports: ClassVar[tuple[str, ...]] = ()

    @property
    def ports(self) -> tuple[str, ...]:
        return self.port_order

    def devices(self) -> dict[str, Mos]:
        return {}

    def check(self) -> None:
        if not isinstance(self.name, str) or not self.name.isidentifier() or not self.name.islower():
            raise DescriptionError(self.source, "name", f"{self.name!r} is not a lower-case identifier")
        if self.kit != KIT:
            raise DescriptionError(self.source, "kit", f"{self.kit!r} is not a kit this library draws for ({KIT})")
        ports = list(self.ports)
        if not ports:
            raise DescriptionError(self.source, "ports", "no ports")
        for port in ports:
            if not isinstance(port, str) or not port:
                raise DescriptionError(self.source, "ports", f"{port!r} is not a port name")
        repeated = sorted({port for port in ports if ports.count(port) > 1})
        if repeated:
            raise DescriptionError(self.source, "ports", f"repeated port {', '.join(repeated)}")
        missing = [port for port in self.required_ports if port not in ports]
        if missing:
            raise DescriptionError(self.source, "ports", f"missing port {', '.join(missing)}")
        unknown = [port for port in ports if port not in self.required_ports]
        if unknown:
            raise DescriptionError(self.source, "ports", f"unknown port {', '.join(unknown)}")
        if tuple(ports) != tuple(self.required_ports):
            raise DescriptionError(self.source, "ports",
                                   f"order {' '.join(ports)} differs from the documented {' '.join(self.required_ports)}")
        for where, mos in self.devices().items():
            if not isinstance(mos, Mos):
                raise DescriptionError(self.source, where, f"{mos!r} is not a Mos")
            mos.check(self.source, where)
            if mos.kind != where:
                raise DescriptionError(self.source, f"{where}.device", f"{mos.device} can't serve as the {where}")


@dataclass
class Inverter(Cell):
    nmos: Mos | None = None
    pmos: Mos | None = None
    # switching point the inverter is sized for, at tt and 1.2 V
    vm: float = TT_VDD / 2
    port_order: tuple[str, ...] = ("A", "Y", "VDD", "VSS")
    family: ClassVar[str] = "inverter"
    required_ports: ClassVar[tuple[str, ...]] = ("A", "Y", "VDD", "VSS")

    def devices(self) -> dict[str, Mos]:
        return {"nmos": self.nmos, "pmos": self.pmos}

    def check(self) -> None:
        super().check()
        if not isinstance(self.vm, (int, float)) or isinstance(self.vm, bool):
            raise DescriptionError(self.source, "vm", f"{self.vm!r} is not a voltage")
        if not 0 < self.vm < TT_VDD:
            raise DescriptionError(self.source, "vm", f"{self.vm} V is not between the rails, 0 and {TT_VDD} V")


@dataclass
class TransmissionGate(Cell):
    nmos: Mos | None = None
    pmos: Mos | None = None
    port_order: tuple[str, ...] = ("A", "B", "EN", "ENB", "VDD", "VSS")
    family: ClassVar[str] = "transmission_gate"
    required_ports: ClassVar[tuple[str, ...]] = ("A", "B", "EN", "ENB", "VDD", "VSS")

    def devices(self) -> dict[str, Mos]:
        return {"nmos": self.nmos, "pmos": self.pmos}


def load(path: str | Path) -> Cell:
    """Run one description file and return its checked `cell`."""
    path = Path(path)
    source = str(path)
    if not path.is_file():
        raise DescriptionError(source, "file", "no such description")
    try:
        namespace = runpy.run_path(str(path))
    except DescriptionError:
        raise
    except Exception as error:
        raise DescriptionError(source, "file", f"can't be read: {type(error).__name__}: {error}") from error
    cell = namespace.get("cell")
    if not isinstance(cell, Cell):
        raise DescriptionError(source, "cell", "the file defines no cell")
    cell.source = source
    cell.check()
    if path.stem != cell.name:
        raise DescriptionError(source, "name", f"{cell.name!r} differs from the file name {path.stem!r}")
    return cell


def load_all(paths) -> list[Cell]:
    """Load every description, refusing two cells of one name."""
    cells: list[Cell] = []
    seen: dict[str, str] = {}
    for path in paths:
        cell = load(path)
        if cell.name in seen:
            raise DescriptionError(cell.source, "name", f"{cell.name!r} is also the name of {seen[cell.name]}")
        seen[cell.name] = cell.source
        cells.append(cell)
    return cells
