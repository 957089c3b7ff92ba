"""Logic leaves of one row height: VSS and VDD rails centred on the bottom and top edges, nmos over VSS and pmos
under VDD, one column of devices for each input."""

from __future__ import annotations

from dataclasses import dataclass

from ..description import LogicGate, Mos
from . import inverter
from .devices import DeviceShape, device_key
from .drawing import (CONT, CONT_ACTIV, M1_SPACE, M1_VIA1_END, M2_VIA1_END, METAL1_TYPES, NWELL_NACTIV, NWELL_NTAP,
                      NWELL_PACTIV, PIN, POLY_ACTIV, VIA1, Drawing, Rect, layer_rects, shift)
from .stack import GAP, MARGIN, RAIL, TAP, TAP_CLEAR, _gate_pad

# our own choices, in internal units of 5 nm
ROW = 800            # rail centre to rail centre, 4.0 um
EDGE_CLEAR = 70      # cell edge to any diffusion, so that the n-well at a row's end holds NW.c
ACTIV_SPACE = 42     # Act.b, between the diffusions of two columns
POLY_SPACE = 36      # Gat.b
# Pins of one leaf, and the last and first pins of two abutted leaves, keep this far apart in x, so
# that a block lands a Metal2 to Metal4 pad (0.40 um) on each and runs its Metal4 drops past the others.
PIN_PITCH = 128
GRID = 10            # cell edges on a 0.05 um grid
RAILS = ("VSS", "VDD")


@dataclass
class Column:
    """Devices on one input: an nmos over a pmos, each bar's net from left to right."""

    gate: str
    nmos: Mos
    pmos: Mos
    n_roles: list[str]
    p_roles: list[str]


def columns(cell: LogicGate) -> list[Column]:
    if cell.function == "inverter":
        if cell.nmos.fingers != cell.pmos.fingers:
            raise ValueError(f"{cell.source}: nmos.fingers: the layout needs as many pmos as nmos fingers")
        roles = inverter.roles(cell)
        return [Column("A", cell.nmos, cell.pmos, roles["nmos"], roles["pmos"])]
    if cell.function == "nor2":
        # nmos in parallel with VSS shared in the middle, pmos in series from VDD on the left
        return [Column("A", cell.nmos, cell.pmos, ["Y", "VSS"], ["VDD", "SERIES"]),
                Column("B", cell.nmos, cell.pmos, ["VSS", "Y"], ["SERIES", "Y"])]
    raise ValueError(f"{cell.source}: function: no layout for {cell.function!r}")


@dataclass
class Bar:
    """A source or drain contact's Metal1, in cell coordinates."""

    row: str
    net: str
    rect: Rect

    @property
    def x(self) -> int:
        return (self.rect[0] + self.rect[2]) // 2


def drawing(cell: LogicGate, shapes: dict[str, DeviceShape]) -> Drawing:
    drawing = Drawing(cell.name)
    plan = columns(cell)
    n_shapes = [shapes[device_key(column.nmos)] for column in plan]
    p_shapes = [shapes[device_key(column.pmos)] for column in plan]

    # vertical plan: diffusions a tie clearance from the rails' ties
    tie_edge = TAP // 2
    y_n = max(tie_edge + TAP_CLEAR - shape.diffusion()[1] for shape in n_shapes)
    y_n = max([y_n] + [tie_edge + POLY_ACTIV - shape.layer_box("poly", "nmos", "ndiff")[1] for shape in n_shapes])
    y_p = min(ROW - tie_edge - TAP_CLEAR - shape.diffusion()[3] for shape in p_shapes)
    y_p = min([y_p] + [ROW - tie_edge - POLY_ACTIV - shape.layer_box("poly", "pmos", "pdiff")[3]
                       for shape in p_shapes])
    n_top = max(y_n + shape.diffusion()[3] for shape in n_shapes)
    p_bottom = min(y_p + shape.diffusion()[1] for shape in p_shapes)
    if p_bottom - n_top < max(GAP, NWELL_NACTIV + NWELL_PACTIV):
        raise ValueError(f"{cell.source}: the devices leave {p_bottom - n_top} units between nmos and pmos in a "
                         f"row of {ROW}, under the {GAP} that the gate pads need")
    gap_mid = (n_top + p_bottom) // 2

    # horizontal plan: columns side by side, diffusions Act.b apart
    centres = []
    right = None
    for n_shape, p_shape in zip(n_shapes, p_shapes):
        left_edge = min(n_shape.diffusion()[0], p_shape.diffusion()[0])
        x = 0 if right is None else right + ACTIV_SPACE - left_edge
        centres.append(x)
        right = x + max(n_shape.diffusion()[2], p_shape.diffusion()[2])

    bars: list[Bar] = []
    n_poly: list[list[Rect]] = []
    p_poly: list[list[Rect]] = []
    for column, x, n_shape, p_shape in zip(plan, centres, n_shapes, p_shapes):
        drawing.place(column.nmos, n_shape, x, y_n)
        drawing.place(column.pmos, p_shape, x, y_p)
        for row, shape, y, roles in (("n", n_shape, y_n, column.n_roles), ("p", p_shape, y_p, column.p_roles)):
            found = [shift(bar, x, y) for bar in shape.bars()]
            if len(found) != len(roles):
                raise ValueError(f"{cell.name}: the generator drew {len(found)} contacts where {len(roles)} were planned")
            bars += [Bar(row, net, rect) for net, rect in zip(roles, found)]
        n_poly.append([shift(rect, x, y_n) for rect in n_shape.poly()])
        p_poly.append([shift(rect, x, y_p) for rect in p_shape.poly()])

    # rails
    for bar in bars:
        if bar.row == "n" and bar.net == "VSS":
            drawing.add("metal1", (bar.rect[0], RAIL // 2 - 1, bar.rect[2], bar.rect[3]))
        elif bar.row == "p" and bar.net == "VDD":
            drawing.add("metal1", (bar.rect[0], bar.rect[1], bar.rect[2], ROW - RAIL // 2 + 1))
        elif bar.net in RAILS:
            raise ValueError(f"{cell.name}: a {bar.net} bar in the {bar.row}mos row has no rail beside it")

    # output straps through the gap, where an nmos and a pmos bar of one net face each other
    pins: dict[str, tuple[int, int]] = {}
    straps: dict[str, list[Rect]] = {}
    joined: set[int] = set()
    for index, n_bar in enumerate(bars):
        if n_bar.row != "n" or n_bar.net in RAILS:
            continue
        for other, p_bar in enumerate(bars):
            if p_bar.row == "p" and p_bar.net == n_bar.net and abs(p_bar.x - n_bar.x) < PIN // 2:
                strap = (min(n_bar.rect[0], p_bar.rect[0]), n_bar.rect[1], max(n_bar.rect[2], p_bar.rect[2]),
                         p_bar.rect[3])
                drawing.add("metal1", strap)
                straps.setdefault(n_bar.net, []).append(strap)
                joined |= {index, other}
    for net, spans in straps.items():
        first = min(spans)
        middle = (first[0] + first[2]) // 2
        pins[net] = (middle, gap_mid)
        pin = (middle - PIN // 2, gap_mid - PIN // 2, middle + PIN // 2, gap_mid + PIN // 2)
        drawing.add("metal1", pin)
        drawing.label(net, "metal1", pin)
        if len(spans) > 1:
            drawing.add("metal1", (middle, gap_mid - PIN // 2, max(span[2] for span in spans), gap_mid + PIN // 2))

    # neighbouring bars of one net in a device row, joined on Metal1 across the space between the devices
    for row in ("n", "p"):
        in_row = sorted((index for index, bar in enumerate(bars) if bar.row == row), key=lambda index: bars[index].x)
        for first, second in zip(in_row, in_row[1:]):
            a, b = bars[first], bars[second]
            if a.net == b.net and a.net not in RAILS:
                y0, y1 = max(a.rect[1], b.rect[1]), min(a.rect[3], b.rect[3])
                drawing.add("metal1", (a.rect[0], y0, b.rect[2], y1))
                joined |= {first, second}

    # any bar left over reaches a strap of its net on Metal2 along its own device row
    for index, bar in enumerate(bars):
        if index in joined or bar.net in RAILS:
            continue
        targets = [other for other in bars if other.net == bar.net and other is not bar and other.row == bar.row
                   and any(other.rect[0] >= strap[0] and other.rect[2] <= strap[2] for strap in straps.get(bar.net, []))]
        if bar.net == "SERIES" or not targets:
            raise ValueError(f"{cell.name}: the {bar.net} bar at x = {bar.x} joins nothing")
        target = min(targets, key=lambda other: abs(other.x - bar.x))
        y = (max(bar.rect[1], target.rect[1]) + min(bar.rect[3], target.rect[3])) // 2
        for x in (bar.x, target.x):
            half = VIA1 // 2 + M1_VIA1_END
            drawing.add("metal1", (x - half, y - half, x + half, y + half))
            drawing.add("via1", (x - VIA1 // 2, y - VIA1 // 2, x + VIA1 // 2, y + VIA1 // 2))
        half = VIA1 // 2 + M2_VIA1_END
        drawing.add("metal2", (min(bar.x, target.x) - half, y - half, max(bar.x, target.x) + half, y + half))

    # gate pads in the gap, right to left, each left of its own poly and a pin pitch left of every pin to its right
    pad_x = {}
    for column, n_rects, p_rects in reversed(list(zip(plan, n_poly, p_poly))):
        poly = n_rects + p_rects
        centre = min(rect[0] for rect in poly) - 4 - CONT // 2
        later = [x for x, _ in pins.values()] + list(pad_x.values())
        centre = min([centre] + [x - PIN_PITCH for x in later if x > centre - PIN_PITCH])
        pad_x[column.gate] = centre
        _gate_pad(drawing, poly, gap_mid - CONT // 2, centre - CONT // 2, column.gate)
        pins[column.gate] = (centre, gap_mid)
    for index, (n_rects, p_rects) in enumerate(zip(n_poly[1:], p_poly[1:]), start=1):
        reach = pad_x[plan[index].gate] - CONT // 2 - CONT_ACTIV
        previous = max(rect[2] for rect in n_poly[index - 1] + p_poly[index - 1])
        if reach - previous < POLY_SPACE:
            raise ValueError(f"{cell.name}: the gate pad of {plan[index].gate} comes within "
                             f"{reach - previous} units of the poly of {plan[index - 1].gate}")

    # edges, rails, ties and the n-well
    metal = layer_rects(drawing, METAL1_TYPES)
    diffusion = [shift(shape.diffusion(), x, y) for _, shape, x, y in drawing.devices]
    x0 = min([r[0] - EDGE_CLEAR for r in diffusion] + [r[0] - MARGIN for r in metal])
    x1 = max([r[2] + EDGE_CLEAR for r in diffusion] + [r[2] + MARGIN for r in metal])
    x0, x1 = (x0 // GRID) * GRID, -(-x1 // GRID) * GRID
    for pin_x, _ in pins.values():
        if pin_x - x0 < PIN_PITCH // 2 or x1 - pin_x < PIN_PITCH // 2:
            raise ValueError(f"{cell.name}: a pin at x = {pin_x} lies within half a pin pitch of the cell's edge")
    for net, y, tie in (("VSS", 0, "psubdiff"), ("VDD", ROW, "nsubdiff")):
        rail = (x0, y - RAIL // 2, x1, y + RAIL // 2)
        drawing.add("metal1", rail)
        drawing.add(tie, (x0 + MARGIN, y - TAP // 2, x1 - MARGIN, y + TAP // 2))
        drawing.add(f"{tie}cont", (x0 + MARGIN + CONT_ACTIV, y - TAP // 2 + CONT_ACTIV,
                                   x1 - MARGIN - CONT_ACTIV, y + TAP // 2 - CONT_ACTIV))
        drawing.label(net, "metal1", rail)
    drawing.add("nwell", (x0, n_top + NWELL_NACTIV, x1, ROW + TAP // 2 + NWELL_NTAP))

    # pins apart, so that a block's drops pass each other
    xs = sorted(x for x, _ in pins.values())
    for first, second in zip(xs, xs[1:]):
        if second - first < PIN_PITCH:
            raise ValueError(f"{cell.name}: two pins {second - first} units apart, under the pin pitch {PIN_PITCH}")
    if M1_SPACE > PIN_PITCH - PIN:
        raise ValueError("the pin pitch leaves no Metal1 space between pads")
    return drawing
