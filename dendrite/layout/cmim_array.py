"""The cap_cmim unit arrays: units on a grid, straps, the TOP via stack and the terminal buses."""

from __future__ import annotations

from ..description import DUMMY, GAP, CmimArray
from .drawing import Drawing, Rect

# internal units of 5 nm
PLATE_MARGIN = 120     # the generator's Metal5 plate reaches this far past the MIM (MIM.c)
CONTACT_INSET = 40     # mimcapcontact, which Magic writes as Vmim cuts under TopMetal1, inside the MIM
STRAP = 330            # TopMetal1 straps between top plates, just over TM1.a (1.64 um)
BRIDGE = 400           # Metal5 bridges between dummy plates
VIA = 40               # Via1 to Via4 cut of 0.19 um, which Magic cuts from a 0.20 um square
VIA_PAD = 80           # Metal1 to Metal4 pad around a via, 0.16 um2 (Mn.d)
TOP_VIA = 168          # TopVia1 of 0.42 um, which Magic cuts from a 0.84 um square only
GAP_PAD = 330          # TopMetal1 pad where TOP leaves the array
GAP_M5 = 240           # Metal5 under it, clear of the TopVia1 by TV1.c
STRIP = 60             # Metal4 strip from a bottom plate to its bus
# strip places across a column, clear of the via stack at the centre of a gap
SLOTS = (-500, -300, 300, 500)
BUS = 100              # Metal3 bus a terminal, south of the array
BUS_PITCH = 200
BUS_TOP = -200         # top edge of the first bus
TIE_HALF = 200         # the dummies' top-to-bottom tie below the south-west corner unit
TIE_BOTTOM = -540


def _square(x: int, y: int, half: int) -> Rect:
    return (x - half, y - half, x + half, y + half)


def _centre(cell: CmimArray, column: int, row: int) -> tuple[int, int]:
    pitch = round(cell.pitch / 0.005)
    return column * pitch + pitch // 2, row * pitch + pitch // 2


def _halves(cell: CmimArray) -> tuple[int, int]:
    """Half sides of the bottom plate and of the top-plate contact of one unit."""
    mim = round(cell.unit / 0.005) // 2
    return mim + PLATE_MARGIN, mim - CONTACT_INSET


def _top_net(character: str) -> str:
    return "VSS" if character == DUMMY else "TOP"


def _neighbours(site: tuple[int, int]) -> list[tuple[int, int]]:
    column, row = site
    return [(column + 1, row), (column - 1, row), (column, row + 1), (column, row - 1)]


def plan_straps(sites: dict[tuple[int, int], str]) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """Pairs of neighbouring sites whose top plates are joined on TopMetal1.

    A strap leaves TopMetal1 over the plate margin of each unit it touches, which adds to that
    unit's coupling, so every unit should end up with the same number of straps. Units of one
    net are joined first, and a gap is then joined only to the neighbours that have fewer straps
    than the most that any unit has."""
    pairs = []
    for site, character in sorted(sites.items()):
        for other in _neighbours(site)[::2]:
            if other in sites and GAP not in (character, sites[other]) and _top_net(character) == _top_net(sites[other]):
                pairs.append((site, other))
    count = {site: 0 for site, character in sites.items() if character not in (GAP, DUMMY)}
    for pair in pairs:
        for site in pair:
            if site in count:
                count[site] += 1
    most = max(count.values(), default=0)
    for site, character in sorted(sites.items()):
        if character != GAP:
            continue
        for other in sorted(_neighbours(site)):
            if other in count and count[other] < most:
                pairs.append((min(site, other), max(site, other)))
                count[other] += 1
    return pairs


def _straps(drawing: Drawing, cell: CmimArray, sites: dict[tuple[int, int], str], pairs) -> None:
    """TopMetal1 straps between joined top plates, and Metal5 between dummy plates."""
    plate_half, contact_half = _halves(cell)
    for first, second in pairs:
        (x0, y0), (x1, y1) = _centre(cell, *first), _centre(cell, *second)
        start = 0 if sites[first] == GAP else contact_half
        end = 0 if sites[second] == GAP else contact_half
        if y0 == y1:
            drawing.add("metal6", (x0 + start, y0 - STRAP // 2, x1 - end, y0 + STRAP // 2))
        else:
            drawing.add("metal6", (x0 - STRAP // 2, y0 + start, x0 + STRAP // 2, y1 - end))
        if sites[first] == DUMMY and sites[second] == DUMMY:
            if y0 == y1:
                drawing.add("metal5", (x0 + plate_half - 20, y0 - BRIDGE // 2, x1 - plate_half + 20, y0 + BRIDGE // 2))
            else:
                drawing.add("metal5", (x0 - BRIDGE // 2, y0 + plate_half - 20, x0 + BRIDGE // 2, y1 - plate_half + 20))


def _joined(sites: dict[tuple[int, int], str], pairs) -> None:
    """Refuse a map whose straps leave a top plate apart from the rest of its net."""
    linked: dict[tuple[int, int], set] = {site: set() for site in sites}
    for first, second in pairs:
        linked[first].add(second)
        linked[second].add(first)
    for net in ("TOP", "VSS"):
        members = {site for site, character in sites.items() if character != GAP and _top_net(character) == net}
        if not members:
            continue
        start = min(members)
        reached, frontier = {start}, [start]
        while frontier:
            for neighbour in linked[frontier.pop()]:
                if neighbour not in reached:
                    reached.add(neighbour)
                    frontier.append(neighbour)
        if not members <= reached:
            raise ValueError(f"{net} top plates at {sorted(members - reached)} are not strapped to the rest of {net}")


def _stack(drawing: Drawing, x: int, y: int) -> None:
    """TopMetal1 down to a Metal1 pad at one place, where TOP leaves the array."""
    drawing.add("metal6", _square(x, y, GAP_PAD // 2))
    drawing.add("metal5", _square(x, y, GAP_M5 // 2))
    drawing.add("via5", _square(x, y, TOP_VIA // 2))
    for metal in ("metal1", "metal2", "metal3", "metal4"):
        drawing.add(metal, _square(x, y, VIA_PAD // 2))
    for via in ("via1", "via2", "via3", "via4"):
        drawing.add(via, _square(x, y, VIA // 2))
    drawing.label("TOP", "metal1", _square(x, y, VIA_PAD // 2))


def _via(drawing: Drawing, via: str, lower: str, upper: str, x: int, y: int) -> None:
    drawing.add(lower, _square(x, y, VIA_PAD // 2))
    drawing.add(upper, _square(x, y, VIA_PAD // 2))
    drawing.add(via, _square(x, y, VIA // 2))


def drawing(cell: CmimArray) -> Drawing:
    drawing = Drawing(cell.name)
    plate_half, contact_half = _halves(cell)
    sites = {(column, row): character for column, row, character in cell.sites()}
    pairs = plan_straps(sites)
    _joined(sites, pairs)

    # units
    side = f"{cell.unit:g}"
    for (column, row), character in sorted(sites.items()):
        if character == GAP:
            continue
        x, y = _centre(cell, column, row)
        drawing.generate("cap_cmim", f"w {side} l {side}", x - plate_half, y - plate_half,
                         (2 * plate_half, 2 * plate_half))

    _straps(drawing, cell, sites, pairs)

    # TOP leaves through the first gap that is strapped
    strapped = sorted(site for pair in pairs for site in pair if sites[site] == GAP)
    if not strapped:
        raise ValueError(f"{cell.source}: placement: no gap is strapped to a unit, so TOP can't leave the array")
    _stack(drawing, *_centre(cell, *strapped[0]))

    # buses, VSS nearest the array
    names = ["VSS"] + [name for name, _ in cell.terminals]
    bus_y = {name: BUS_TOP - index * BUS_PITCH - BUS // 2 for index, name in enumerate(names)}
    drops: dict[str, list[int]] = {name: [] for name in names}

    # bottom plates down to their buses
    for column in sorted({column for column, _ in sites}):
        present = [name for name, _ in cell.terminals
                   if any(sites[(column, row)] == name for c, row in sites if c == column)]
        if len(present) > len(SLOTS):
            raise ValueError(f"column {column} holds {len(present)} terminals, more than its {len(SLOTS)} strips")
        for name, slot in zip(present, SLOTS):
            x = _centre(cell, column, 0)[0] + slot
            rows = [row for c, row in sites if c == column and sites[(c, row)] == name]
            top = _centre(cell, column, max(rows))[1]
            for row in rows:
                _via(drawing, "via4", "metal4", "metal5", x, _centre(cell, column, row)[1])
            drawing.add("metal4", (x - STRIP // 2, bus_y[name] - VIA_PAD // 2, x + STRIP // 2, top + VIA_PAD // 2))
            _via(drawing, "via3", "metal3", "metal4", x, bus_y[name])
            drops[name].append(x)

    # dummies tied top to bottom below the south-west corner, and down to the VSS bus
    x, y = _centre(cell, 0, 0)
    drawing.add("metal5", (x - TIE_HALF, TIE_BOTTOM, x + TIE_HALF, y - plate_half + 20))
    drawing.add("metal6", (x - TIE_HALF, TIE_BOTTOM, x + TIE_HALF, y - contact_half))
    drawing.add("via5", _square(x, TIE_BOTTOM + 100 + TOP_VIA // 2, TOP_VIA // 2))
    _via(drawing, "via4", "metal4", "metal5", x, -100)
    drawing.add("metal4", (x - STRIP // 2, bus_y["VSS"] - VIA_PAD // 2, x + STRIP // 2, -100 + VIA_PAD // 2))
    _via(drawing, "via3", "metal3", "metal4", x, bus_y["VSS"])
    drops["VSS"].append(x)

    for name in names:
        left, right = min(drops[name]) - VIA_PAD // 2, max(drops[name]) + VIA_PAD // 2
        bus = (left, bus_y[name] - BUS // 2, right, bus_y[name] + BUS // 2)
        drawing.add("metal3", bus)
        drawing.label(name, "metal3", bus)
    return drawing
