"""Reset switches: one transistor from a rail to its drain pin on the east side, with its gate pin below."""

from __future__ import annotations

from ..description import NmosResetSwitch, ResetSwitch
from .devices import DeviceShape, device_key
from .drawing import CONT, CONT_ACTIV, M1_SPACE, NWELL_NTAP, POLY_ACTIV, Drawing, shift
from .stack import MARGIN, PAD_CLEAR, PAD_M1, RAIL, TAP, TAP_CLEAR, _gate_pad, _rail_and_tap

# a Via1 with its Metal1 enclosure fits on a pin
PIN = 60
# pins keep half of M1.b from the cell's bottom edge, so abutted cells keep the whole rule
EDGE = M1_SPACE // 2


def drawing(cell: ResetSwitch | NmosResetSwitch, shapes: dict[str, DeviceShape]) -> Drawing:
    (kind, mos), = cell.devices().items()
    if mos.fingers != 1:
        raise ValueError(f"{cell.source}: {kind}.fingers: the reset switch is drawn with one finger")
    gate, _, rail = cell.ports
    drawing = Drawing(cell.name)
    shape = shapes[device_key(mos)]
    diff = shape.diffusion()

    # vertical plan, from the gate pin up to the rail
    pin_y = EDGE + max(PIN, CONT + 2 * CONT_ACTIV) // 2
    y_cont = pin_y - CONT // 2
    y_device = y_cont + CONT + CONT_ACTIV + PAD_CLEAR - diff[1]
    poly_top = shape.layer_box("poly", kind, f"{kind[0]}diff")[3]
    rail_clear = TAP_CLEAR + (RAIL - TAP) // 2
    rail_y = y_device + max(diff[3] + rail_clear, poly_top + POLY_ACTIV + (RAIL - TAP) // 2)

    # horizontal plan
    half = max(-shape.bbox[0], shape.bbox[2], -diff[0] + MARGIN, diff[2] + MARGIN, PAD_M1[0] // 2 + MARGIN)
    x0, x1 = -half, half

    drawing.place(mos, shape, 0, y_device)
    if kind == "pmos":
        _rail_and_tap(drawing, x0, x1, rail_y, rail, "nsubdiff")
        nwell_top = rail_y + (RAIL - TAP) // 2 + TAP + NWELL_NTAP
        drawing.add("nwell", (x0, 0, x1, max(rail_y + RAIL, nwell_top)))
    else:
        _rail_and_tap(drawing, x0, x1, rail_y, rail, "psubdiff")

    # source to the rail, drain to its pin
    bars = [shift(bar, 0, y_device) for bar in shape.bars()]
    if len(bars) != 2:
        raise ValueError(f"{cell.name}: the generator drew {len(bars)} contacts")
    source, drain = bars
    drawing.add("metal1", (source[0], source[1], source[2], rail_y + 1))
    drain_y = (drain[1] + drain[3]) // 2
    pin = (drain[2] - max(PIN, drain[2] - drain[0]), drain_y - PIN // 2, drain[2], drain_y + PIN // 2)
    drawing.add("metal1", pin)
    drawing.label("D", "metal1", pin)

    # gate contact under the finger
    poly = [shift(rect, 0, y_device) for rect in shape.poly()]
    _gate_pad(drawing, poly, y_cont, -CONT // 2, gate)
    return drawing
