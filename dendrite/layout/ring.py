"""Substrate and n-well tie rings, with the other supply carried across the loop on Metal2."""

from __future__ import annotations

from ..description import Ring
from .drawing import (CONT, CONT_SPACE, M1_SPACE, M1_VIA1_END, NWELL_NACTIV, NWELL_NTAP, NWELL_SPACE, PSD_PACTIV,
                      UNIT_UM, VIA1, Drawing, Rect)

# tie and its contact
LAYERS = {"p+": ("psubdiff", "psubdiffcont"), "n+": ("nsubdiff", "nsubdiffcont")}

# Every ring shape keeps NW.d from the inner box, and the ring's own n-well keeps NW.b, so that
# contents which reach the edge of their own box (rails, wells, diffusion) still meet the rules.
RING_CLEAR = NWELL_NACTIV
PAD = VIA1 + 2 * M1_VIA1_END


def units(value: float) -> int:
    return round(value / UNIT_UM)


def grow(rect: Rect, amount: int) -> Rect:
    return (rect[0] - amount, rect[1] - amount, rect[2] + amount, rect[3] + amount)


def square(centre: tuple[int, int], side: int) -> Rect:
    x, y = centre
    return (x - side // 2, y - side // 2, x - side // 2 + side, y - side // 2 + side)


def loop(drawing: Drawing, layer: str, outer: Rect, inner: Rect) -> None:
    """Four rects between outer and inner: the south and north sides whole, west and east between."""
    drawing.add(layer, (outer[0], outer[1], outer[2], inner[1]))
    drawing.add(layer, (outer[0], inner[3], outer[2], outer[3]))
    drawing.add(layer, (outer[0], inner[1], inner[0], inner[3]))
    drawing.add(layer, (inner[2], inner[1], outer[2], inner[3]))


def spread(first: int, last: int) -> list[int]:
    """Evenly spaced contact positions from first to last, at least one contact pitch apart."""
    intervals = (last - first) // (CONT + CONT_SPACE)
    if intervals < 1:
        raise ValueError(f"a ring side of {(last - first) * UNIT_UM:.3f} um holds no two contacts")
    return [first + round(step * (last - first) / intervals) for step in range(intervals + 1)]


def contacts(outer: Rect, width: int) -> list[Rect]:
    """One row of contacts along the middle of the tie, a contact in each corner."""
    near = (width - CONT) // 2
    far = width - CONT - near
    x_first, x_last = outer[0] + near, outer[2] - far - CONT
    y_first, y_last = outer[1] + near, outer[3] - far - CONT
    corners = set()
    for x in spread(x_first, x_last):
        corners |= {(x, y_first), (x, y_last)}
    for y in spread(y_first, y_last):
        corners |= {(x_first, y), (x_last, y)}
    return [(x, y, x + CONT, y + CONT) for x, y in sorted(corners)]


def gap(cell: Ring) -> int:
    """Inner box to the tie's inner edge."""
    pads = RING_CLEAR + PAD + M1_SPACE
    if cell.tie == "n+":
        return max(pads, NWELL_SPACE + NWELL_NTAP)
    return max(pads, RING_CLEAR + PSD_PACTIV)


def on_crossing(cell: Ring, distance: int) -> tuple[int, int]:
    """The point at the middle of the crossing side, distance out from the inner box."""
    width_units, height_units = units(cell.inner[0]), units(cell.inner[1])
    middle_x, middle_y = width_units // 2, height_units // 2
    return {"west": (-distance, middle_y), "east": (width_units + distance, middle_y),
            "south": (middle_x, -distance), "north": (middle_x, height_units + distance)}[cell.crossing]


def crossing_pads(cell: Ring) -> tuple[Rect, Rect]:
    """Metal1 pads inside and outside the loop."""
    beyond = gap(cell) + units(cell.width)
    inside = gap(cell) - M1_SPACE - PAD // 2
    outside = beyond + M1_SPACE + PAD // 2
    return square(on_crossing(cell, inside), PAD), square(on_crossing(cell, outside), PAD)


def ring_pin(cell: Ring, outer: Rect, inner: Rect) -> Rect:
    """A square of the loop at the middle of the side across from the crossing."""
    middle_x, middle_y = (outer[0] + outer[2]) // 2, (outer[1] + outer[3]) // 2
    centre = {"west": ((inner[2] + outer[2]) // 2, middle_y), "east": ((outer[0] + inner[0]) // 2, middle_y),
              "south": (middle_x, (inner[3] + outer[3]) // 2), "north": (middle_x, (outer[1] + inner[1]) // 2)}
    return square(centre[cell.crossing], inner[0] - outer[0])


def drawing(cell: Ring) -> Drawing:
    if cell.tie not in LAYERS:
        raise ValueError(f"{cell.source}: tie: no ring layers for {cell.tie!r}")
    tie_layer, contact_layer = LAYERS[cell.tie]
    ring_net, carried_net = cell.ports
    result = Drawing(cell.name)

    # loop
    tie = units(cell.width)
    inner = grow((0, 0, units(cell.inner[0]), units(cell.inner[1])), gap(cell))
    outer = grow(inner, tie)
    loop(result, "metal1", outer, inner)
    loop(result, tie_layer, outer, inner)
    for rect in contacts(outer, tie):
        result.add(contact_layer, rect)
    if cell.tie == "n+":
        loop(result, "nwell", grow(outer, NWELL_NTAP), grow(inner, -NWELL_NTAP))

    # crossing
    pads = crossing_pads(cell)
    for pad in pads:
        result.add("metal1", pad)
        result.add("via1", grow(pad, -M1_VIA1_END))
    result.add("metal2", (min(pad[0] for pad in pads), min(pad[1] for pad in pads),
                          max(pad[2] for pad in pads), max(pad[3] for pad in pads)))

    # ports
    result.label(ring_net, "metal1", ring_pin(cell, outer, inner))
    for pad in pads:
        result.label(carried_net, "metal1", pad)
    return result
