"""Floating-gate parasitic read from the netlists that Magic extracts."""

from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .spice import AnalysisError

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
# The substrate of a cell without a tie, which Magic ties to ground through a 1 mOhm resistor.
SUBSTRATE = "untied_substrate"


class ExtractionError(AnalysisError):
    pass


def value(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a value")
    return float(match.group(1)) * SCALE[match.group(2)]


@dataclass(frozen=True)
class Unit:
    top: str
    bottom: str
    w_um: float
    l_um: float


@dataclass
class Extracted:
    cell: str
    ports: tuple[str, ...]
    capacitors: dict[frozenset, float]
    units: list[Unit]
    transistors: list[tuple[str, ...]]

    def net(self, name: str) -> str:
        """The netlist's spelling of a net; Magic may give a label in either case."""
        found = [net for net in self.nets() if net.lower() == name.lower()]
        if not found:
            raise ExtractionError(f"{self.cell}: no net {name}")
        return found[0]

    def nets(self) -> set[str]:
        nets = set(self.ports)
        for pair in self.capacitors:
            nets |= pair
        for unit in self.units:
            nets |= {unit.top, unit.bottom}
        for terminals in self.transistors:
            nets |= set(terminals)
        return nets

    def wiring(self, name: str) -> dict[str, float]:
        """Wiring capacitance from a net to each other net."""
        net = self.net(name)
        found = {}
        for pair, farads in self.capacitors.items():
            if net in pair:
                (other,) = pair - {net}
                found[other] = found.get(other, 0.0) + farads
        return found

    def unit_count(self, name: str, side_um: float) -> dict[str, int]:
        """Capacitor units from a net to each other net; a unit of another size is refused."""
        net = self.net(name)
        found = {}
        for unit in self.units:
            if net not in (unit.top, unit.bottom):
                continue
            if abs(unit.w_um - side_um) > 1e-6 or abs(unit.l_um - side_um) > 1e-6:
                raise ExtractionError(f"{self.cell}: a unit on {net} is {unit.w_um:g} x {unit.l_um:g} um, "
                                      f"not {side_um:g} um square")
            other = unit.bottom if unit.top == net else unit.top
            found[other] = found.get(other, 0) + 1
        return found

    def transistors_on(self, name: str) -> int:
        net = self.net(name)
        return sum(net in terminals for terminals in self.transistors)


def parameters(words: list[str], where: str) -> dict[str, float]:
    found = {}
    for word in words:
        if word.count("=") != 1:
            raise ExtractionError(f"{where}: {word!r} is not a parameter")
        name, text = word.split("=")
        found[name] = value(text, where)
    return found


def read_extracted(path: str | Path, cell: str) -> Extracted:
    """The subcircuit of one cell from an extracted netlist, refusing any line it does not know."""
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extracted netlist at {path}")
    ports, capacitors, units, transistors = None, {}, [], []
    ended = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ended:
            raise ExtractionError(f"{where}: a line after .ends")
        head = words[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise ExtractionError(f"{where}: a second .subckt")
            if len(words) < 2 or words[1] != cell:
                raise ExtractionError(f"{where}: the subcircuit is not {cell}")
            ports = tuple(words[2:])
        elif ports is None:
            raise ExtractionError(f"{where}: a line before .subckt {cell}")
        elif head == ".ends":
            ended = True
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"{where}: a capacitor needs two nets and a value")
            if words[1] == words[2]:
                continue
            pair = frozenset(words[1:3])
            capacitors[pair] = capacitors.get(pair, 0.0) + value(words[3], where)
        elif head.startswith("r"):
            if len(words) != 4 or SUBSTRATE not in words[1:3]:
                raise ExtractionError(f"{where}: a resistor that is not the substrate's tie")
            value(words[3], where)
        elif head.startswith("x"):
            model = next((word for word in words[1:] if "=" not in word and word.startswith(("cap_", "sg13_"))), None)
            if model == "cap_cmim":
                terminals = words[1:words.index(model)]
                sizes = parameters(words[words.index(model) + 1:], where)
                if len(terminals) != 2 or set(sizes) != {"w", "l"}:
                    raise ExtractionError(f"{where}: a cap_cmim needs two nets, w and l")
                units.append(Unit(terminals[0], terminals[1], sizes["w"] * 1e6, sizes["l"] * 1e6))
            elif model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                terminals = words[1:words.index(model)]
                if len(terminals) != 4:
                    raise ExtractionError(f"{where}: a transistor needs four nets")
                parameters(words[words.index(model) + 1:], where)
                transistors.append(tuple(terminals))
            else:
                raise ExtractionError(f"{where}: a device this reader does not know: {line.strip()!r}")
        else:
            raise ExtractionError(f"{where}: a line this reader does not know: {line.strip()!r}")
    if ports is None:
        raise ExtractionError(f"{path}: no .subckt {cell}")
    if not ended:
        raise ExtractionError(f"{path}: no .ends")
    extracted = Extracted(cell, ports, capacitors, units, transistors)
    spellings = {}
    for net in extracted.nets():
        if net.lower() in spellings:
            raise ExtractionError(f"{path}: nets {spellings[net.lower()]} and {net} differ only in case")
        spellings[net.lower()] = net
    return extracted


GATE = "GATE"
ARRAY_TOP = "TOP"


def stage_wiring(stage, folder: str | Path = Path("build/extracted")) -> tuple[tuple[str, float], ...]:
    """Wiring of a stage's floating gate to each of the model's nets, from the extracted block.

    The units and the devices on the gate must be those of the stage, so a block that is wired
    differently from its model is refused rather than read.
    """
    from .floating_gate import UNIT_SIDE_UM

    if stage.block is None:
        raise ExtractionError(f"{stage.title} is not laid out as a block")
    extracted = read_extracted(Path(folder) / f"{stage.block}.spice", stage.block)
    names = {block.lower(): model for block, model in stage.nets}

    units = extracted.unit_count(GATE, UNIT_SIDE_UM)
    expected = stage.unit_nets()
    found = {}
    for net, count in units.items():
        model = names.get(net.lower(), net)
        found[model] = found.get(model, 0) + count
    if found != expected:
        blocks = {model: block for block, model in stage.nets}
        wanted = ", ".join(f"{count} on {blocks.get(net, net)}" for net, count in expected.items())
        raise ExtractionError(f"{stage.block}: the gate holds units {units}, not {wanted}")
    # the inverter's two gates and the reset switch's drain
    if extracted.transistors_on(GATE) != 3:
        raise ExtractionError(f"{stage.block}: {extracted.transistors_on(GATE)} transistors on the gate, not 3")

    wiring = {}
    for net, farads in extracted.wiring(GATE).items():
        if net.lower() not in names:
            raise ExtractionError(f"{stage.block}: wiring from the gate to {net}, a net the model does not name")
        model = names[net.lower()]
        wiring[model] = wiring.get(model, 0.0) + farads
    order = [model for _, model in stage.nets]
    return tuple(sorted(wiring.items(), key=lambda item: order.index(item[0])))


def array_own(cell: str = "cmim_array_2_1", folder: str | Path = Path("build/extracted")) -> dict[str, float]:
    """Wiring of the array's top plate in the array alone, by terminal (its substrate counted as VSS)."""
    extracted = read_extracted(Path(folder) / f"{cell}.spice", cell)
    own = {}
    for net, farads in extracted.wiring(ARRAY_TOP).items():
        name = "VSS" if net == SUBSTRATE else net
        own[name] = own.get(name, 0.0) + farads
    return own


def stage_own(stage, folder: str | Path = Path("build/extracted")) -> dict[str, float]:
    """The array's own top-plate wiring in a stage, each terminal named by the model net it meets there."""
    if stage.array is None:
        raise ExtractionError(f"{stage.title} names no array")
    terminals = dict(stage.array_nets)
    own = {}
    for terminal, farads in array_own(stage.array, folder).items():
        if terminal not in terminals:
            raise ExtractionError(f"{stage.array}: top-plate wiring to {terminal}, which the {stage.title} "
                                  "does not name")
        net = terminals[terminal]
        own[net] = own.get(net, 0.0) + farads
    return own
