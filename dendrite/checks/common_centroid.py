"""Common-centroid and dummy-ring check of a cap_cmim array, from its GDS and its description."""

from __future__ import annotations

import argparse
import math
import sys
import traceback
from dataclasses import dataclass, field
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..description import DUMMY, GAP, CmimArray, DescriptionError, load
from . import LAYERS, TEXT

PASSED, FAILED, CANT_RUN = 0, 1, 2

# connectivity, each pair joined where its shapes touch
BOTTOM_STACK = ("Metal5", "Via4", "Metal4", "Via3", "Metal3", "Via2", "Metal2", "Via1", "Metal1")
TOP_STACK = ("MIM", "Vmim", "TopMetal1", "TopVia1", "Metal5")

# a unit further than this from its nearest site makes the site grid meaningless
OFF_GRID_PITCHES = 0.25


class CantCheck(Exception):
    """The check can't run on this input, which fails it."""


@dataclass
class Unit:
    x: Fraction
    y: Fraction
    # labels of each net that a plate is on, no net at all where it has no shape
    top: tuple[frozenset[str], ...]
    bottom: tuple[frozenset[str], ...]
    role: str | None = None
    column: int = 0
    row: int = 0
    off_site: float = 0.0

    def place(self) -> str:
        return f"({float(self.x):.3f}, {float(self.y):.3f}) um"


@dataclass
class Offset:
    terminal: str
    dx: Fraction
    dy: Fraction
    pitch: Fraction

    @property
    def um(self) -> float:
        return math.hypot(self.dx, self.dy)

    @property
    def steps(self) -> float:
        return self.um / float(self.pitch)

    @property
    def inside(self) -> bool:
        # compared exactly, because a terminal can sit exactly one step off (B, C and D of 4:1:1:1)
        return self.dx ** 2 + self.dy ** 2 <= self.pitch ** 2

    def text(self) -> str:
        return f"{self.terminal} {self.um:.3f} um ({self.steps:.3f} steps)"


@dataclass
class Result:
    name: str
    units: list[Unit]
    centre: tuple[Fraction, Fraction]
    offsets: list[Offset]
    failures: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.failures

    def report(self) -> str:
        if self.passed:
            return f"{self.name}: pass, centroid offsets " + ", ".join(offset.text() for offset in self.offsets)
        return "\n".join([f"{self.name}: FAIL"] + [f"  {failure}" for failure in self.failures])


def net_text(nets: tuple[frozenset[str], ...]) -> str:
    if not nets:
        return "no shape"
    return " and ".join("+".join(sorted(labels)) if labels else "unlabelled" for labels in nets)


def inner_point(polygon: db.Polygon) -> db.Point:
    point = polygon.bbox().center()
    if polygon.inside(point):
        return point
    corners = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(corner.x for corner in corners) // len(corners),
                    sum(corner.y for corner in corners) // len(corners))


def load_array(path: str | Path) -> CmimArray:
    try:
        cell = load(path)
    except DescriptionError as error:
        raise CantCheck(f"description {error}") from error
    if not isinstance(cell, CmimArray):
        raise CantCheck(f"{path} is not a CmimArray description ({cell.name} is of class {type(cell).__name__})")
    return cell


def read_cell(path: str | Path, name: str) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise CantCheck("no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CantCheck(f"garbled GDS: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CantCheck(f"no cell {name}")
    cell.flatten(True)
    return layout, cell


def unit_nets(layout: db.Layout, cell: db.Cell, array: CmimArray) -> list[Unit]:
    """Every merged MIM shape, with the labels on the nets of its two plates."""
    dbu = Fraction(repr(layout.dbu))
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {name: extractor.make_polygon_layer(layout.layer(*LAYERS[name]), name)
               for name in dict.fromkeys(BOTTOM_STACK + TOP_STACK)}
    for region in regions.values():
        extractor.connect(region)
    for stack in (BOTTOM_STACK, TOP_STACK):
        for lower, upper in zip(stack, stack[1:]):
            extractor.connect(regions[lower], regions[upper])
    extractor.extract_netlist()

    # labels, each given to the net of the metal under it
    labels: dict[int, set[str]] = {}
    for layer_name, (number, datatype) in TEXT.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text_string
            point = shape.text_trans.disp
            if text not in array.ports:
                raise CantCheck(f"label {text!r} on {layer_name} at ({point.x * layout.dbu:.3f}, "
                                f"{point.y * layout.dbu:.3f}) um names no port of {array.name} "
                                f"({' '.join(array.ports)})")
            net = extractor.probe_net(regions[layer_name], point)
            if net is not None:
                labels.setdefault(net.cluster_id, set()).add(text)

    def nets(layer_name: str, polygons: db.Region) -> tuple[frozenset[str], ...]:
        found = {}
        for polygon in polygons.each():
            net = extractor.probe_net(regions[layer_name], inner_point(polygon))
            if net is not None:
                found[net.cluster_id] = frozenset(labels.get(net.cluster_id, ()))
        return tuple(found.values())

    # the bottom plate is every piece of Metal5 under the MIM, so that a MIM that spans two plates shows both
    mim = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["MIM"]))).merged()
    if mim.is_empty():
        raise CantCheck(f"cell {array.name} has no MIM ({'/'.join(map(str, LAYERS['MIM']))}) shapes")
    metal5 = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal5"]))).merged()
    units = []
    for polygon in mim.each():
        box = polygon.bbox()
        own = db.Region(polygon)
        units.append(Unit(Fraction(box.left + box.right, 2) * dbu, Fraction(box.bottom + box.top, 2) * dbu,
                          nets("MIM", own), nets("Metal5", metal5 & own)))
    units.sort(key=lambda unit: (-unit.y, unit.x))
    return units


def judge(array: CmimArray, units: list[Unit]) -> Result:
    pitch = Fraction(repr(float(array.pitch)))
    terminals = [name for name, _ in array.terminals]
    failures = []

    # who each unit belongs to
    for unit in units:
        if unit.top == ({"TOP"},) and len(unit.bottom) == 1 and len(unit.bottom[0]) == 1 and \
                unit.bottom[0] <= set(terminals):
            (unit.role,) = unit.bottom[0]
        elif unit.top == ({"VSS"},) and unit.bottom == ({"VSS"},):
            unit.role = DUMMY

    # the grid spanned by the unit centres
    west, east = min(unit.x for unit in units), max(unit.x for unit in units)
    south, north = min(unit.y for unit in units), max(unit.y for unit in units)
    centre = ((west + east) / 2, (south + north) / 2)
    for unit in units:
        unit.column = round((unit.x - west) / pitch)
        unit.row = round((unit.y - south) / pitch)
        unit.off_site = math.hypot(unit.x - west - unit.column * pitch, unit.y - south - unit.row * pitch)
    last_column = max(unit.column for unit in units)
    last_row = max(unit.row for unit in units)

    def where(unit: Unit) -> str:
        return f"{unit.place()} (column {unit.column}, row {unit.row})"

    plate_failures = []
    for unit in units:
        if unit.role is None:
            plate_failures.append(f"unit at {where(unit)}: top plate {net_text(unit.top)}, bottom plate "
                                  f"{net_text(unit.bottom)}, neither a terminal's unit nor a dummy")
        if unit.off_site > OFF_GRID_PITCHES * float(pitch):
            plate_failures.append(f"unit at {where(unit)} is {unit.off_site:.3f} um from its site on the "
                                  f"{float(pitch):g} um grid")

    # centroids, the worst first
    offsets = []
    count_failures = []
    for name, count in array.terminals:
        own = [unit for unit in units if unit.role == name]
        if len(own) != count:
            count_failures.append(f"{name} has {len(own)} unit{'' if len(own) == 1 else 's'}, "
                                  f"the description {count}")
        if own:
            offsets.append(Offset(name, sum(unit.x for unit in own) / len(own) - centre[0],
                                  sum(unit.y for unit in own) / len(own) - centre[1], pitch))
    for offset in sorted((offset for offset in offsets if not offset.inside),
                         key=lambda offset: offset.dx ** 2 + offset.dy ** 2, reverse=True):
        failures.append(f"centroid of {offset.terminal} is {offset.um:.3f} um ({offset.steps:.3f} steps) off the "
                        f"array centre at ({float(centre[0]):.3f}, {float(centre[1]):.3f}) um "
                        f"(dx {float(offset.dx):+.3f}, dy {float(offset.dy):+.3f} um)")
    failures += count_failures + plate_failures

    failures += map_failures(array, units, last_column, last_row, where)

    # the dummy ring
    for row in range(last_row, -1, -1):
        for column in range(last_column + 1):
            if column not in (0, last_column) and row not in (0, last_row):
                continue
            held = [unit for unit in units if (unit.column, unit.row) == (column, row)]
            site = (f"edge site column {column}, row {row} at ({float(west + column * pitch):.3f}, "
                    f"{float(south + row * pitch):.3f}) um")
            if not held:
                failures.append(f"{site} holds no unit")
            elif len(held) > 1:
                failures.append(f"{site} holds {len(held)} units")
            elif held[0].role is None:
                failures.append(f"{site} holds a unit with its top plate on {net_text(held[0].top)} and its "
                                f"bottom plate on {net_text(held[0].bottom)}, not a dummy")
            elif held[0].role != DUMMY:
                failures.append(f"{site} holds a unit of {held[0].role}, not a dummy")

    return Result(array.name, units, centre, offsets, failures)


def map_failures(array: CmimArray, units: list[Unit], last_column: int, last_row: int, where) -> list[str]:
    """Inner units whose terminal differs from the site the description's placement gives them.

    The edge sites are judged with the dummy ring."""
    columns, rows = len(array.placement[0]), len(array.placement)
    if (last_column + 1, last_row + 1) != (columns, rows):
        return [f"the units span {last_column + 1} columns and {last_row + 1} rows, the placement {columns} and {rows}"]
    wanted = {(column, row): character for column, row, character in array.sites()}
    failures = []
    held = {}
    def inner(column: int, row: int) -> bool:
        return 0 < column < last_column and 0 < row < last_row

    for unit in units:
        held.setdefault((unit.column, unit.row), []).append(unit)
        if not inner(unit.column, unit.row):
            continue
        character = wanted[(unit.column, unit.row)]
        if character == GAP:
            failures.append(f"unit at {where(unit)} stands where the placement leaves a gap")
        elif unit.role is not None and unit.role != character:
            failures.append(f"unit at {where(unit)} is {'a dummy' if unit.role == DUMMY else unit.role}, "
                            f"the placement puts {'a dummy' if character == DUMMY else character} there")
    for (column, row), character in sorted(wanted.items()):
        if inner(column, row) and character != GAP and (column, row) not in held:
            failures.append(f"site column {column}, row {row} holds no unit, the placement puts "
                            f"{'a dummy' if character == DUMMY else character} there")
    return failures


def check(gds: str | Path, description: str | Path) -> Result:
    array = load_array(description)
    layout, cell = read_cell(gds, array.name)
    return judge(array, unit_nets(layout, cell, array))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dendrite.checks.common_centroid",
                                     description="common-centroid and dummy-ring check of cap_cmim arrays")
    parser.add_argument("pairs", nargs="+", metavar="GDS DESCRIPTION")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.print_usage(sys.stderr)
        print("common_centroid: every GDS needs its description", file=sys.stderr)
        return CANT_RUN

    status = PASSED
    for gds, description in zip(args.pairs[::2], args.pairs[1::2]):
        try:
            result = check(gds, description)
        except CantCheck as error:
            print(f"can't check {gds}: {error}", file=sys.stderr)
            status = CANT_RUN
            continue
        except Exception as error:
            traceback.print_exc()
            print(f"can't check {gds}: crashed: {type(error).__name__}: {error}", file=sys.stderr)
            status = CANT_RUN
            continue
        print(result.report())
        if not result.passed and status == PASSED:
            status = FAILED
    return status


if __name__ == "__main__":
    sys.exit(main())
