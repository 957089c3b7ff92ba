"""nmos and pmos stacked between a VSS and a VDD rail, the layout of the inverters and the transmission gate."""

from __future__ import annotations

from ..description import Cell
from .devices import DeviceShape, device_key
from .drawing import (CONT, CONT_ACTIV, M1_AREA, M1_SPACE, M1_VIA1_END, M2_SPACE, M2_VIA1_END, NWELL_NACTIV, NWELL_NTAP,
                      NWELL_PACTIV, PIN, POLY_ACTIV, VIA1, Drawing, Rect, shift)

# our own choices, in internal units
RAIL = 96            # rail height
TAP = 60             # tie diffusion height, one contact row
TAP_CLEAR = 100      # tie diffusion to device diffusion
MARGIN = 60          # cell edge to the nearest drawn shape inside the rails
GAP = 180            # nmos diffusion to pmos diffusion in the inverter
PAD_CLEAR = 50       # gate contact to device diffusion
PAD_M1 = (PIN, max(PIN, -(-M1_AREA // PIN)))   # gate contact Metal1 pad, a pin and at least M1.d
STRAP = 32


def _rail_and_tap(drawing: Drawing, x0: int, x1: int, y: int, net: str, tie: str) -> None:
    """Metal1 rail of height RAIL from y, with a contacted tie strip under it."""
    drawing.add("metal1", (x0, y, x1, y + RAIL))
    tap_y = y + (RAIL - TAP) // 2
    drawing.add(tie, (x0 + MARGIN, tap_y, x1 - MARGIN, tap_y + TAP))
    drawing.add(f"{tie}cont", (x0 + MARGIN + CONT_ACTIV, tap_y + CONT_ACTIV,
                               x1 - MARGIN - CONT_ACTIV, tap_y + TAP - CONT_ACTIV))
    drawing.label(net, "metal1", (x0, y, x1, y + RAIL))


def _gate_pad(drawing: Drawing, poly_rects: list[Rect], y_cont: int, x_cont: int, net: str) -> None:
    """Poly bar joining every finger at y_cont, a contact at x_cont and a Metal1 pad labelled net."""
    bar_y0, bar_y1 = y_cont - CONT_ACTIV, y_cont + CONT + CONT_ACTIV
    xs = [r[0] for r in poly_rects] + [r[2] for r in poly_rects] + [x_cont - CONT_ACTIV, x_cont + CONT + CONT_ACTIV]
    drawing.add("poly", (min(xs), bar_y0, max(xs), bar_y1))
    # each finger's end cap nearest the bar is run out to it
    ends: dict[tuple[int, int, bool], Rect] = {}
    for rect in poly_rects:
        below = rect[3] <= bar_y0
        key = (rect[0], rect[2], below)
        nearest = ends.get(key)
        if nearest is None or (rect[3] > nearest[3] if below else rect[1] < nearest[1]):
            ends[key] = rect
    for (x0, x1, below), rect in ends.items():
        if below:
            drawing.add("poly", (x0, rect[3] - 1, x1, bar_y0 + 1))
        else:
            drawing.add("poly", (x0, bar_y1 - 1, x1, rect[1] + 1))
    drawing.add("polycont", (x_cont, y_cont, x_cont + CONT, y_cont + CONT))
    width, height = PAD_M1
    cx, cy = x_cont + CONT // 2, y_cont + CONT // 2
    pad = (cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)
    drawing.add("metal1", pad)
    drawing.label(net, "metal1", pad)


def _pad_x(poly_rects: list[Rect], busy: list[tuple[int, int]], prefer_right: bool) -> int:
    """Contact x beside the outermost poly finger, clear of the Metal1 straps in busy."""
    width = PAD_M1[0]
    right = max(r[2] for r in poly_rects) + 4
    left = min(r[0] for r in poly_rects) - 4 - CONT
    candidates = [right, left] if prefer_right else [left, right]
    for x in candidates:
        cx = x + CONT // 2
        pad = (cx - width // 2, cx + width // 2)
        if all(pad[1] + M1_SPACE <= b0 or b1 + M1_SPACE <= pad[0] for b0, b1 in busy):
            return x
    # past every strap on the side preferred
    if prefer_right:
        return max([b1 for _, b1 in busy] + [right]) + M1_SPACE + width // 2 - CONT // 2
    return min([b0 for b0, _ in busy] + [left]) - M1_SPACE - width // 2 - CONT // 2


def _via_join(drawing: Drawing, straps: list[tuple[int, int]], y: int) -> None:
    """Join several vertical Metal1 straps with Metal2 at height y."""
    if len(straps) < 2:
        return
    for x0, x1 in straps:
        cx = (x0 + x1) // 2
        drawing.add("metal1", (cx - VIA1 // 2 - M1_VIA1_END, y - VIA1 // 2 - M1_VIA1_END,
                               cx + VIA1 // 2 + M1_VIA1_END, y + VIA1 // 2 + M1_VIA1_END))
        drawing.add("via1", (cx - VIA1 // 2, y - VIA1 // 2, cx + VIA1 // 2, y + VIA1 // 2))
    centres = [(x0 + x1) // 2 for x0, x1 in straps]
    drawing.add("metal2", (min(centres) - VIA1 // 2 - M2_VIA1_END, y - VIA1 // 2 - M2_VIA1_END,
                           max(centres) + VIA1 // 2 + M2_VIA1_END, y + VIA1 // 2 + M2_VIA1_END))


def drawing(cell: Cell, shapes: dict[str, DeviceShape], roles: dict, gates: str) -> Drawing:
    """nmos over the VSS rail, pmos under the VDD rail in an n-well, straps through the gap between.

    roles maps 'nmos' and 'pmos' to the net of each source or drain bar, left to right; a bar on a
    rail net goes to its rail, any other net is strapped from nmos to pmos. gates is 'joined' (one
    input in the gap) or 'apart' (EN under the nmos, ENB over the pmos)."""
    drawing = Drawing(cell.name)
    nmos, pmos = cell.nmos, cell.pmos
    n_shape, p_shape = shapes[device_key(nmos)], shapes[device_key(pmos)]
    n_diff, p_diff = n_shape.diffusion(), p_shape.diffusion()

    # vertical plan
    pad_room = CONT + 2 * PAD_CLEAR + 2 * M1_SPACE if gates == "apart" else 0
    rail_clear = TAP_CLEAR + (RAIL - TAP) // 2
    n_poly_bottom = n_shape.layer_box("poly", "nmos", "ndiff")[1]
    y_n = RAIL + max(rail_clear - n_diff[1], POLY_ACTIV + (RAIL - TAP) // 2 - n_poly_bottom) + pad_room
    gap = max(GAP, NWELL_PACTIV + NWELL_NACTIV)
    y_p = y_n + n_diff[3] + gap - p_diff[1]
    p_poly_top = p_shape.layer_box("poly", "pmos", "pdiff")[3]
    p_top = y_p + max(p_diff[3] + rail_clear, p_poly_top + POLY_ACTIV + (RAIL - TAP) // 2) + pad_room
    height = p_top + RAIL
    nwell_top = p_top + (RAIL - TAP) // 2 + TAP + NWELL_NTAP

    # horizontal plan
    half = max(-n_shape.bbox[0], n_shape.bbox[2], -p_shape.bbox[0], p_shape.bbox[2])
    half = max(half + MARGIN + 3 * PAD_M1[0] // 2, 2 * MARGIN + CONT)
    x0, x1 = -half, half

    drawing.place(nmos, n_shape, 0, y_n)
    drawing.place(pmos, p_shape, 0, y_p)

    _rail_and_tap(drawing, x0, x1, 0, "VSS", "psubdiff")
    _rail_and_tap(drawing, x0, x1, p_top, "VDD", "nsubdiff")
    drawing.add("nwell", (x0, y_n + n_diff[3] + NWELL_NACTIV, x1, max(height, nwell_top)))

    n_bars = [shift(b, 0, y_n) for b in n_shape.bars()]
    p_bars = [shift(b, 0, y_p) for b in p_shape.bars()]
    if len(n_bars) != len(roles["nmos"]) or len(p_bars) != len(roles["pmos"]):
        raise ValueError(f"{cell.name}: the generator drew {len(n_bars)} and {len(p_bars)} contacts")

    # rails
    for bar, net in zip(n_bars, roles["nmos"]):
        if net == "VSS":
            drawing.add("metal1", (bar[0], RAIL - 1, bar[2], bar[3]))
    for bar, net in zip(p_bars, roles["pmos"]):
        if net == "VDD":
            drawing.add("metal1", (bar[0], bar[1], bar[2], p_top + 1))

    # straps through the gap
    gap_mid = (y_n + n_diff[3] + y_p + p_diff[1]) // 2
    straps: dict[str, list[tuple[int, int]]] = {}
    for n_bar, n_net, p_bar, p_net in zip(n_bars, roles["nmos"], p_bars, roles["pmos"]):
        if n_net in ("VSS", "VDD") and p_net in ("VSS", "VDD"):
            continue
        if n_net != p_net:
            raise ValueError(f"{cell.name}: bars of {n_net} and {p_net} face each other")
        sx0, sx1 = min(n_bar[0], p_bar[0]), max(n_bar[2], p_bar[2])
        drawing.add("metal1", (sx0, n_bar[1], sx1, p_bar[3]))
        straps.setdefault(n_net, []).append((sx0, sx1))

    # Each net is labelled on a pin square over its first strap. Two nets' pins sit one above the
    # other, a pin and M2.b apart, so that the Metal2 join of one net stays clear of the other's pin.
    busy = []
    for index, (net, spans) in enumerate(straps.items()):
        y = gap_mid + (2 * index - len(straps) + 1) * (PIN + M2_SPACE) // 2
        _via_join(drawing, spans, y)
        for left, right in spans:
            middle = (left + right) // 2
            busy.append((min(left, middle - PIN // 2), max(right, middle + PIN // 2)))
        middle = (spans[0][0] + spans[0][1]) // 2
        pin = (middle - PIN // 2, y - PIN // 2, middle + PIN // 2, y + PIN // 2)
        drawing.add("metal1", pin)
        drawing.label(net, "metal1", pin)

    # gates
    n_poly = [shift(r, 0, y_n) for r in n_shape.poly()]
    p_poly = [shift(r, 0, y_p) for r in p_shape.poly()]
    if gates == "joined":
        y_cont = gap_mid - CONT // 2
        x_cont = _pad_x(n_poly + p_poly, busy, prefer_right=False)
        _gate_pad(drawing, n_poly + p_poly, y_cont, x_cont, "A")
    else:
        n_edge = y_n + n_diff[1]
        y_cont = n_edge - PAD_CLEAR - CONT - CONT_ACTIV
        _gate_pad(drawing, n_poly, y_cont, _pad_x(n_poly, [], prefer_right=False), "EN")
        p_edge = y_p + p_diff[3]
        y_cont = p_edge + PAD_CLEAR + CONT_ACTIV
        _gate_pad(drawing, p_poly, y_cont, _pad_x(p_poly, [], prefer_right=False), "ENB")
    return drawing


def same_fingers(cell: Cell) -> None:
    if cell.nmos.fingers != cell.pmos.fingers:
        raise ValueError(f"{cell.source}: nmos.fingers: the layout needs as many pmos as nmos fingers")
