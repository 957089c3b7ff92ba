"""Shapes of one cell in Magic's internal units, and the design rules that place them."""

from __future__ import annotations

from .devices import DeviceShape
from ..description import Mos

# Magic's internal unit with the kit's magicrc (magscale 1 2)
UNIT_UM = 0.005

# kit rules used in placement, by rule name, in internal units
RULES = {
    "Cnt.a": 32,       # contact size
    "Cnt.b": 36,       # contact space
    "Cnt.c": 14,       # Activ round a contact (Cnt.d for poly is the same)
    "M1.a": 32,        # Metal1 width
    "M1.b": 36,        # Metal1 space
    "M1.c1": 10,       # Metal1 past Via1 at a line end
    "M1.d": 3600,      # Metal1 area of 0.09 um2, in square units
    "M2.a": 40,        # Metal2 width
    "M2.b": 42,        # Metal2 space
    "M2.c1": 10,       # Metal2 past Via1 at a line end
    "V1.a": 40,        # Via1, which Magic cuts as 0.19 um from a 0.20 um via1 square
    "Gat.d": 14,       # Activ to poly
    "NW.b": 124,       # n-well space
    "NW.c": 62,        # n-well round p+ Activ
    "NW.d": 62,        # n-well to n+ Activ outside
    "NW.e": 48,        # n-well round an n+ tie
    "pSD.c1": 6,       # pSD round a p+ tie, which Magic grows itself
}

CONT = RULES["Cnt.a"]
CONT_SPACE = RULES["Cnt.b"]
CONT_ACTIV = RULES["Cnt.c"]
M1_WIDTH = RULES["M1.a"]
M1_SPACE = RULES["M1.b"]
M1_VIA1_END = RULES["M1.c1"]
M1_AREA = RULES["M1.d"]
M2_WIDTH = RULES["M2.a"]
M2_SPACE = RULES["M2.b"]
M2_VIA1_END = RULES["M2.c1"]
VIA1 = RULES["V1.a"]
POLY_ACTIV = RULES["Gat.d"]
NWELL_SPACE = RULES["NW.b"]
NWELL_PACTIV = RULES["NW.c"]
NWELL_NACTIV = RULES["NW.d"]
NWELL_NTAP = RULES["NW.e"]
PSD_PACTIV = RULES["pSD.c1"]

# a leaf pin's least side: Magic's 0.20 um via1 square with Metal1 past it on each side
PIN = VIA1 + 2 * M1_VIA1_END

# Magic types that carry Metal1 or Metal2
METAL1_TYPES = ("metal1", "via1", "polycont", "ndiffc", "pdiffc", "psubdiffcont", "nsubdiffcont")
METAL2_TYPES = ("metal2", "via1", "via2")

Rect = tuple[int, int, int, int]


class Drawing:
    """Shapes of one cell in internal units: paint, kit devices and port labels."""

    def __init__(self, name: str):
        self.name = name
        self.paint: list[tuple[str, Rect]] = []
        self.devices: list[tuple[Mos, DeviceShape, int, int]] = []
        # other kit devices: generator, its arguments, lower-left corner of its bounding box
        self.generated: list[tuple[str, str, int, int]] = []
        # their footprints, for the drawing's extent
        self.footprints: list[Rect] = []
        self.labels: list[tuple[str, str, Rect]] = []

    def add(self, layer: str, rect: Rect) -> None:
        x0, y0, x1, y1 = rect
        self.paint.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def place(self, mos: Mos, shape: DeviceShape, x: int, y: int) -> None:
        """Put a device with its generator origin at (x, y)."""
        self.devices.append((mos, shape, x, y))

    def generate(self, device: str, arguments: str, llx: int, lly: int, size: tuple[int, int]) -> None:
        """Put a kit device other than a transistor with the lower-left corner of its box at (llx, lly)."""
        self.generated.append((device, arguments, llx, lly))
        self.footprints.append((llx, lly, llx + size[0], lly + size[1]))

    def extent(self) -> Rect:
        """Box round every shape drawn, devices included (not the implants that Magic grows)."""
        rects = [rect for _, rect in self.paint] + self.footprints
        rects += [shift(shape.bbox, x, y) for _, shape, x, y in self.devices]
        if not rects:
            raise ValueError(f"{self.name}: nothing drawn")
        return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))

    def label(self, port: str, layer: str, rect: Rect) -> None:
        self.labels.append((port, layer, rect))


def shift(rect: Rect, dx: int, dy: int) -> Rect:
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def layer_rects(drawing: Drawing, types: tuple[str, ...]) -> list[Rect]:
    """Paint and placed device shapes of the given Magic types, in the drawing's units."""
    rects = [rect for layer, rect in drawing.paint if layer in types]
    for _, device, x, y in drawing.devices:
        rects += [shift(rect, x, y) for layer in types for rect in device.rects.get(layer, [])]
    return rects


def covers(rects: list[Rect], target: Rect) -> bool:
    """Whether the union of rects covers target wholly."""
    xs = sorted({target[0], target[2]} | {v for r in rects for v in (r[0], r[2]) if target[0] < v < target[2]})
    ys = sorted({target[1], target[3]} | {v for r in rects for v in (r[1], r[3]) if target[1] < v < target[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(r[0] <= x0 and x1 <= r[2] and r[1] <= y0 and y1 <= r[3] for r in rects):
                return False
    return True


def _inside(inner: Rect, outer: Rect) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def _apart_squared(a: Rect, b: Rect) -> int:
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return dx * dx + dy * dy


def pins_hold_via1(drawing: Drawing, source: str) -> None:
    """Refuse a leaf whose Metal1 pin can't take a block's Via1 with its Metal1 and Metal2 around it."""
    metal1 = layer_rects(drawing, METAL1_TYPES)
    metal2 = layer_rects(drawing, METAL2_TYPES)
    vias = layer_rects(drawing, ("via1",))
    for port, layer, rect in drawing.labels:
        # Metal3 pins are the array's buses, which block routes reach on their own level
        if layer == "metal3":
            continue
        if layer != "metal1":
            raise ValueError(f"{source}: pin {port}: on {layer}, where no block via stack can land")
        width, height = rect[2] - rect[0], rect[3] - rect[1]
        if width < PIN or height < PIN:
            raise ValueError(f"{source}: pin {port}: {width} x {height} units holds no Via1, "
                             f"which needs {PIN} x {PIN}")
        if not covers(metal1, rect):
            raise ValueError(f"{source}: pin {port}: the label at {rect} is not wholly on Metal1")

        # a via pad of the pin's own (Metal2 over the whole pin, with a Via1 in it) takes the block's Via1 as it is
        if covers(metal2, rect) and any(_inside(via, rect) for via in vias):
            continue
        for other in metal2:
            if _apart_squared(other, rect) < M2_SPACE * M2_SPACE:
                raise ValueError(f"{source}: pin {port}: Metal2 at {other} is within M2.b "
                                 f"({M2_SPACE} units) of the label at {rect}")
