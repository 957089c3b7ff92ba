"""Reset switches: the pmos half of the stack, with its drain pin on the east side and its gate pin below."""

from __future__ import annotations

from ..description import ResetSwitch
from .devices import DeviceShape, device_key
from .drawing import CONT, CONT_ACTIV, M1_SPACE, NWELL_NTAP, POLY_ACTIV, Drawing, shift
from .stack import MARGIN, PAD_CLEAR, PAD_M1, RAIL, TAP, TAP_CLEAR, _gate_pad, _rail_and_tap

# a Via1 with its Metal1 enclosure fits on a pin
PIN = 60
# pins keep half of M1.b from the cell's bottom edge, so abutted cells keep the whole rule
EDGE = M1_SPACE // 2


def drawing(cell: ResetSwitch, shapes: dict[str, DeviceShape]) -> Drawing:
    pmos = cell.pmos
    if pmos.fingers != 1:
        raise ValueError(f"{cell.source}: pmos.fingers: the reset switch is drawn with one finger")
    drawing = Drawing(cell.name)
    shape = shapes[device_key(pmos)]
    diff = shape.diffusion()

    # vertical plan, from the gate pin up to the rail
    pin_y = EDGE + max(PIN, CONT + 2 * CONT_ACTIV) // 2
    y_cont = pin_y - CONT // 2
    y_p = y_cont + CONT + CONT_ACTIV + PAD_CLEAR - diff[1]
    poly_top = shape.layer_box("poly", "pmos", "pdiff")[3]
    rail_clear = TAP_CLEAR + (RAIL - TAP) // 2
    p_top = y_p + max(diff[3] + rail_clear, poly_top + POLY_ACTIV + (RAIL - TAP) // 2)
    nwell_top = p_top + (RAIL - TAP) // 2 + TAP + NWELL_NTAP

    # horizontal plan
    half = max(-shape.bbox[0], shape.bbox[2], -diff[0] + MARGIN, diff[2] + MARGIN, PAD_M1[0] // 2 + MARGIN)
    x0, x1 = -half, half

    drawing.place(pmos, shape, 0, y_p)
    _rail_and_tap(drawing, x0, x1, p_top, "VDD", "nsubdiff")
    drawing.add("nwell", (x0, 0, x1, max(p_top + RAIL, nwell_top)))

    # source to the rail, drain to its pin
    bars = [shift(bar, 0, y_p) for bar in shape.bars()]
    if len(bars) != 2:
        raise ValueError(f"{cell.name}: the generator drew {len(bars)} contacts")
    source, drain = bars
    drawing.add("metal1", (source[0], source[1], source[2], p_top + 1))
    drain_y = (drain[1] + drain[3]) // 2
    pin = (drain[2] - max(PIN, drain[2] - drain[0]), drain_y - PIN // 2, drain[2], drain_y + PIN // 2)
    drawing.add("metal1", pin)
    drawing.label("D", "metal1", pin)

    # gate contact under the finger
    poly = [shift(rect, 0, y_p) for rect in shape.poly()]
    _gate_pad(drawing, poly, y_cont, -CONT // 2, "RESETB")
    return drawing
