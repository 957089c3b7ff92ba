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
    "M2.a": 40,        # Metal2 width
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
M2_WIDTH = RULES["M2.a"]
M2_VIA1_END = RULES["M2.c1"]
VIA1 = RULES["V1.a"]
POLY_ACTIV = RULES["Gat.d"]
NWELL_SPACE = RULES["NW.b"]
NWELL_PACTIV = RULES["NW.c"]
NWELL_NACTIV = RULES["NW.d"]
NWELL_NTAP = RULES["NW.e"]
PSD_PACTIV = RULES["pSD.c1"]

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
