"""Cell descriptions: devices, sizes, ports and placement, checked before anything is written."""

from __future__ import annotations

import runpy
from dataclasses import dataclass, field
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


@dataclass
class ResetSwitch(Cell):
    """A pmos that parks a floating gate D at VDD while RESETB is low."""

    pmos: Mos | None = None
    port_order: tuple[str, ...] = ("RESETB", "D", "VDD")
    family: ClassVar[str] = "reset_switch"
    required_ports: ClassVar[tuple[str, ...]] = ("RESETB", "D", "VDD")

    def devices(self) -> dict[str, Mos]:
        return {"pmos": self.pmos}


@dataclass
class NmosResetSwitch(Cell):
    """An nmos that parks a floating gate D at ground while RESET is high."""

    nmos: Mos | None = None
    port_order: tuple[str, ...] = ("RESET", "D", "VSS")
    family: ClassVar[str] = "reset_switch_n"
    required_ports: ClassVar[tuple[str, ...]] = ("RESET", "D", "VSS")

    def devices(self) -> dict[str, Mos]:
        return {"nmos": self.nmos}


# logic leaves: every function and its ports
LOGIC_PORTS = {
    "inverter": ("A", "Y", "VDD", "VSS"),
    "nor2": ("A", "B", "Y", "VDD", "VSS"),
}


@dataclass
class LogicGate(Cell):
    """A logic leaf of the common row height. nmos and pmos give the size of the device on each input;
    a NOR2 puts its two nmos in parallel and its two pmos in series, each a generator instance of its own."""

    function: str = "inverter"
    nmos: Mos | None = None
    pmos: Mos | None = None
    family: ClassVar[str] = "logic"

    @property
    def ports(self) -> tuple[str, ...]:
        return LOGIC_PORTS.get(self.function, ())

    @property
    def required_ports(self) -> tuple[str, ...]:
        return self.ports

    def devices(self) -> dict[str, Mos]:
        return {"nmos": self.nmos, "pmos": self.pmos}

    def check(self) -> None:
        if self.function not in LOGIC_PORTS:
            raise DescriptionError(self.source, "function",
                                   f"{self.function!r} is not a logic function ({', '.join(LOGIC_PORTS)})")
        super().check()
        if self.function != "inverter":
            for where, mos in self.devices().items():
                if mos.fingers != 1:
                    raise DescriptionError(self.source, f"{where}.fingers",
                                           f"a {self.function} is drawn with one finger on each input")


RING_MIN_WIDTH_UM = 0.30
RING_SIDES = ("north", "south", "east", "west")


def _size(source: str, where: str, value, least: float) -> None:
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise DescriptionError(source, where, f"{value!r} is not a size in um")
    if not on_grid(value):
        raise DescriptionError(source, where, f"{value} um is off the {GRID_UM} um grid")
    if value < least - 1e-9:
        raise DescriptionError(source, where, f"{value} um is under the {least} um minimum")


@dataclass
class Ring(Cell):
    """A closed tie loop around an inner box, with the other supply carried across it on Metal2.

    The inner box runs from (0, 0) to inner in the cell's own um, and no shape of the ring
    reaches into it. width is the tie diffusion's width."""

    inner: tuple[float, float] = (10.0, 10.0)
    width: float = 0.36
    crossing: str = "west"
    tie: ClassVar[str] = ""

    def inner_box(self) -> tuple[float, float, float, float]:
        return (0.0, 0.0, float(self.inner[0]), float(self.inner[1]))

    def check(self) -> None:
        super().check()
        if not isinstance(self.inner, tuple) or len(self.inner) != 2:
            raise DescriptionError(self.source, "inner", f"{self.inner!r} is not a (width, height) pair in um")
        for axis, value in zip(("inner.width", "inner.height"), self.inner):
            _size(self.source, axis, value, 2.0)
        _size(self.source, "width", self.width, RING_MIN_WIDTH_UM)
        if self.crossing not in RING_SIDES:
            raise DescriptionError(self.source, "crossing",
                                   f"{self.crossing!r} is not a side ({', '.join(RING_SIDES)})")


@dataclass
class SubstrateRing(Ring):
    """p+ ties in the substrate, tied to VSS, with VDD carried across."""

    port_order: tuple[str, ...] = ("VSS", "VDD")
    family: ClassVar[str] = "ring"
    required_ports: ClassVar[tuple[str, ...]] = ("VSS", "VDD")
    tie: ClassVar[str] = "p+"


@dataclass
class NwellRing(Ring):
    """n+ ties in an n-well loop, tied to VDD, with VSS carried across."""

    port_order: tuple[str, ...] = ("VDD", "VSS")
    family: ClassVar[str] = "ring"
    required_ports: ClassVar[tuple[str, ...]] = ("VDD", "VSS")
    tie: ClassVar[str] = "n+"


# the kit's Magic generator draws a 5.8 um unit in a 7 um Metal5 plate; 7.25 um clears M5.b with the
# plates of neighbouring units 0.25 um apart
CMIM_PITCH_UM = 7.25
CMIM_UNIT_UM = 5.8
CMIM_UNIT_LEAST_UM = 1.14   # MIM.a
CMIM_UNIT_MOST_UM = 30.0    # largest side the kit's cap_cmim generator draws
DUMMY = "#"
GAP = "."


@dataclass
class CmimArray(Cell):
    """cap_cmim units on a grid of pitch um. The placement lists rows from north to south.

    Each character of a row is one site: a terminal's letter, DUMMY for a dummy unit (both plates
    on VSS), or GAP for an empty site, where the common top plate TOP leaves the array. Every top
    plate of a terminal's unit is TOP, every bottom plate is the terminal."""

    unit: float = CMIM_UNIT_UM
    pitch: float = CMIM_PITCH_UM
    terminals: tuple[tuple[str, int], ...] = ()
    placement: tuple[str, ...] = ()
    family: ClassVar[str] = "cmim_array"

    @property
    def ports(self) -> tuple[str, ...]:
        return ("TOP", *(name for name, _ in self.terminals), "VSS")

    @property
    def required_ports(self) -> tuple[str, ...]:
        return self.ports

    def sites(self) -> list[tuple[int, int, str]]:
        """(column, row, character) of every site, row 0 at the south edge."""
        rows = len(self.placement)
        return [(column, rows - 1 - line, character)
                for line, text in enumerate(self.placement) for column, character in enumerate(text)]

    def capacitors(self) -> list[tuple[str, str, str]]:
        """(instance, top plate net, bottom plate net) of every unit, terminals first, then the dummies."""
        out = []
        for name, _ in self.terminals:
            out += [(f"XC{name}{index}", "TOP", name) for index in range(len(self.units(name)))]
        out += [(f"XD{index}", "VSS", "VSS") for index in range(len(self.units(DUMMY)))]
        return out

    def units(self, terminal: str) -> list[tuple[int, int]]:
        return [(column, row) for column, row, character in self.sites() if character == terminal]

    def check(self) -> None:
        if not isinstance(self.terminals, tuple) or not self.terminals:
            raise DescriptionError(self.source, "terminals", "no terminals")
        for entry in self.terminals:
            if (not isinstance(entry, tuple) or len(entry) != 2 or not isinstance(entry[0], str)
                    or len(entry[0]) != 1 or not entry[0].isupper()
                    or not isinstance(entry[1], int) or isinstance(entry[1], bool) or entry[1] < 1):
                raise DescriptionError(self.source, "terminals",
                                       f"{entry!r} is not a (capital letter, unit count of at least 1) pair")
        names = [name for name, _ in self.terminals]
        super().check()
        _size(self.source, "unit", self.unit, CMIM_UNIT_LEAST_UM)
        if self.unit > CMIM_UNIT_MOST_UM + 1e-9:
            raise DescriptionError(self.source, "unit", f"{self.unit} um is over the generator's {CMIM_UNIT_MOST_UM} um")
        if not on_grid(self.unit, DEVICE_GRID_UM):
            raise DescriptionError(self.source, "unit",
                                   f"{self.unit} um is off the {DEVICE_GRID_UM} um grid of the kit's device generator")
        if not isinstance(self.pitch, (int, float)) or isinstance(self.pitch, bool) or not on_grid(self.pitch):
            raise DescriptionError(self.source, "pitch", f"{self.pitch!r} is not a size on the {GRID_UM} um grid")
        # the generator's Metal5 plate reaches 0.6 um past the unit, and plates keep M5.b apart
        least = round(self.unit + 1.2 + 0.25, 6)
        if self.pitch < least - 1e-9:
            raise DescriptionError(self.source, "pitch",
                                   f"{self.pitch} um is under {least} um, the plate and the space between plates")
        rows = self.placement
        if not isinstance(rows, tuple) or len(rows) < 3 or not all(isinstance(row, str) for row in rows):
            raise DescriptionError(self.source, "placement", "needs at least three rows of text")
        if len({len(row) for row in rows}) != 1 or len(rows[0]) < 3:
            raise DescriptionError(self.source, "placement", "rows must be of one length, at least three sites")
        allowed = set(names) | {DUMMY, GAP}
        for line, row in enumerate(rows):
            unknown = sorted(set(row) - allowed)
            if unknown:
                raise DescriptionError(self.source, "placement",
                                       f"row {line} holds {''.join(unknown)!r}, not a terminal, {DUMMY!r} or {GAP!r}")
        last_column, last_row = len(rows[0]) - 1, len(rows) - 1
        for column, row, character in self.sites():
            edge = column in (0, last_column) or row in (0, last_row)
            if edge and character != DUMMY:
                raise DescriptionError(self.source, "placement",
                                       f"edge site column {column}, row {row} is {character!r}, not a dummy")
        for name, count in self.terminals:
            placed = len(self.units(name))
            if placed != count:
                raise DescriptionError(self.source, "placement", f"{name} has {placed} units, the terminal {count}")
        if not any(character == GAP for _, _, character in self.sites()):
            raise DescriptionError(self.source, "placement", f"no gap ({GAP!r}) for TOP to leave the array")


ORIENTATIONS = ("N", "FN")   # as drawn, or mirrored about the cell's vertical axis


@dataclass(frozen=True)
class Instance:
    """One placed cell of a block. inside names the ring instance whose inner box holds it."""

    name: str
    cell: str
    row: int = 0
    order: int = 0
    orientation: str = "N"
    inside: str = ""


@dataclass
class Block(Cell):
    """Cells placed in rows and joined by named nets.

    Each net lists its pins as "instance.PIN". A ring is wiring: it gets no X line, and its pins
    join the nets of the block like any other. gate names the one floating-gate net, which leaves
    its array's gap on Metal2 instead of taking a channel track."""

    instances: tuple[Instance, ...] = ()
    nets: dict = field(default_factory=dict)
    row_height: float = 10.0
    space: float = 1.0
    gate: str = ""
    family: ClassVar[str] = "block"

    @property
    def required_ports(self) -> tuple[str, ...]:
        return self.port_order

    def __post_init__(self):
        self.children: dict[str, Cell] = {}

    def instance(self, name: str) -> Instance:
        return next(instance for instance in self.instances if instance.name == name)

    def pins(self) -> dict[tuple[str, str], str]:
        """(instance, pin) to net."""
        return {tuple(pin.split(".", 1)): net for net, pins in self.nets.items() for pin in pins}

    def check(self) -> None:
        super().check()
        _size(self.source, "row_height", self.row_height, 1.0)
        # abutted cells share their rails and wells; a gap narrower than 0.5 um leaves no room between wells
        if type(self.space) not in (int, float) or self.space != 0:
            _size(self.source, "space", self.space, 0.5)
        if not isinstance(self.instances, tuple) or not self.instances:
            raise DescriptionError(self.source, "instances", "no instances")
        names = set()
        for index, instance in enumerate(self.instances):
            where = f"instances[{index}]"
            if not isinstance(instance, Instance):
                raise DescriptionError(self.source, where, f"{instance!r} is not an Instance")
            if not isinstance(instance.name, str) or not instance.name.isidentifier():
                raise DescriptionError(self.source, f"{where}.name", f"{instance.name!r} is not an identifier")
            if instance.name in names:
                raise DescriptionError(self.source, f"{where}.name", f"a second instance named {instance.name}")
            names.add(instance.name)
            if not isinstance(instance.cell, str) or not instance.cell:
                raise DescriptionError(self.source, f"{where}.cell", f"{instance.cell!r} is not a cell name")
            for key in ("row", "order"):
                value = getattr(instance, key)
                if not isinstance(value, int) or isinstance(value, bool) or value < 0:
                    raise DescriptionError(self.source, f"{where}.{key}", f"{value!r} is not a whole number from 0")
            if instance.orientation not in ORIENTATIONS:
                raise DescriptionError(self.source, f"{where}.orientation",
                                       f"{instance.orientation!r} is not one of {', '.join(ORIENTATIONS)}")
        places: dict[tuple, str] = {}
        for index, instance in enumerate(self.instances):
            if instance.inside and (instance.inside not in names or instance.inside == instance.name):
                raise DescriptionError(self.source, f"instances[{index}].inside",
                                       f"{instance.inside!r} is not another instance of the block")
            place = (instance.inside, instance.row, instance.order)
            if place in places:
                raise DescriptionError(self.source, f"instances[{index}].order",
                                       f"{instance.name} and {places[place]} share row {instance.row}, order {instance.order}")
            places[place] = instance.name

        if not isinstance(self.nets, dict) or not self.nets:
            raise DescriptionError(self.source, "nets", "no nets")
        seen: dict[str, str] = {}
        for net, pins in self.nets.items():
            where = f"nets.{net}"
            if not isinstance(net, str) or not net.isidentifier():
                raise DescriptionError(self.source, "nets", f"{net!r} is not a net name")
            if not isinstance(pins, tuple) or not all(isinstance(pin, str) for pin in pins):
                raise DescriptionError(self.source, where, "pins must be a tuple of \"instance.PIN\" strings")
            for pin in pins:
                instance, dot, port = pin.partition(".")
                if not dot or not port or instance not in names:
                    raise DescriptionError(self.source, where, f"{pin!r} is not \"instance.PIN\" of an instance")
                if pin in seen:
                    raise DescriptionError(self.source, where, f"{pin} is also on net {seen[pin]}")
                seen[pin] = net
            if len(pins) + (net in self.port_order) < 2:
                raise DescriptionError(self.source, where, "joins a single pin and is no port")
        for port in self.port_order:
            if port not in self.nets:
                raise DescriptionError(self.source, "ports", f"port {port} is on no net")
        if self.gate:
            if self.gate not in self.nets:
                raise DescriptionError(self.source, "gate", f"{self.gate!r} is not a net")
            if self.gate in self.port_order:
                raise DescriptionError(self.source, "gate", f"the floating gate {self.gate} can't be a port")

    def check_cells(self, cells: dict[str, Cell]) -> None:
        """Refuse unknown cells and pins, given every cell the block may use by name."""
        self.children = {}
        for index, instance in enumerate(self.instances):
            cell = cells.get(instance.cell)
            if cell is None:
                raise DescriptionError(self.source, f"instances[{index}].cell", f"no cell named {instance.cell}")
            if isinstance(cell, Block):
                raise DescriptionError(self.source, f"instances[{index}].cell",
                                       f"{instance.cell} is a block; a block places leaf cells only")
            self.children[instance.cell] = cell
        for index, instance in enumerate(self.instances):
            if instance.inside and not isinstance(cells[self.instance(instance.inside).cell], Ring):
                raise DescriptionError(self.source, f"instances[{index}].inside", f"{instance.inside} is not a ring")
            if instance.inside and self.instance(instance.inside).inside:
                raise DescriptionError(self.source, f"instances[{index}].inside", f"{instance.inside} is itself inside a ring")
        pins = self.pins()
        for net, members in self.nets.items():
            for pin in members:
                name, port = pin.split(".", 1)
                cell = cells[self.instance(name).cell]
                if port not in cell.ports:
                    raise DescriptionError(self.source, f"nets.{net}",
                                           f"{pin}: {cell.name} has no pin {port} (it has {' '.join(cell.ports)})")
        for instance in self.instances:
            for port in cells[instance.cell].ports:
                if (instance.name, port) not in pins:
                    raise DescriptionError(self.source, "nets", f"pin {instance.name}.{port} is on no net")

    def x_cells(self) -> set[str]:
        return {name for name, cell in self.children.items() if not isinstance(cell, Ring)}

    def ring_nets(self, name: str) -> list[str]:
        pins = self.pins()
        return [pins[(name, port)] for port in self.children[self.instance(name).cell].ports]

    def x_lines(self) -> list[tuple[str, list[str], str]]:
        """(instance, nets in the cell's port order, cell) of every instance but the rings."""
        pins = self.pins()
        return [(instance.name, [pins[(instance.name, port)] for port in self.children[instance.cell].ports], instance.cell)
                for instance in self.instances if not isinstance(self.children[instance.cell], Ring)]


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
    by_name = {cell.name: cell for cell in cells}
    for cell in cells:
        if isinstance(cell, Block):
            cell.check_cells(by_name)
    return cells
