"""Kit transistors as the device generator draws them: its options and the shapes it writes."""

from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass, field

from ..description import Mos

Rect = tuple[int, int, int, int]


def gencell_args(mos: Mos) -> str:
    # the generator's w is the width of one finger
    return (f"w {mos.finger_w:g} l {mos.l:g} nf {mos.fingers} m 1 guard 0 topc 0 botc 0 "
            f"viasrc 0 viadrn 0 viagate 0 doports 1")


def device_key(mos: Mos) -> str:
    # the arguments' hash keeps a cached device from outliving a change of generator options
    options = hashlib.sha1(gencell_args(mos).encode()).hexdigest()[:8]
    return f"{mos.device}_w{mos.finger_w:g}_l{mos.l:g}_nf{mos.fingers}_{options}".replace(".", "p")


@dataclass
class DeviceShape:
    """One generated transistor, in its own internal units, centred as the generator draws it."""

    rects: dict[str, list[Rect]] = field(default_factory=dict)
    labels: dict[str, tuple[str, int, int]] = field(default_factory=dict)

    def layer_box(self, *layers: str) -> Rect:
        boxes = [rect for layer in layers for rect in self.rects.get(layer, [])]
        if not boxes:
            raise ValueError(f"device has no {'/'.join(layers)}")
        return (min(r[0] for r in boxes), min(r[1] for r in boxes),
                max(r[2] for r in boxes), max(r[3] for r in boxes))

    @property
    def bbox(self) -> Rect:
        return self.layer_box(*self.rects)

    def diffusion(self) -> Rect:
        return self.layer_box("ndiff", "ndiffc", "nmos", "pdiff", "pdiffc", "pmos")

    def gates(self) -> list[Rect]:
        return sorted(self.rects.get("nmos", []) + self.rects.get("pmos", []))

    def poly(self) -> list[Rect]:
        return self.rects.get("poly", [])

    def bars(self) -> list[Rect]:
        """Metal1 over each source or drain contact, left to right."""
        contacts = sorted(self.rects.get("ndiffc", []) + self.rects.get("pdiffc", []))
        metal = self.rects.get("metal1", [])
        bars = []
        for contact in contacts:
            x0, y0, x1, y1 = contact
            for m in metal:
                if m[1] < contact[3] and m[3] > contact[1] and (m[2] == contact[0] or m[0] == contact[2]):
                    x0, y0, x1, y1 = min(x0, m[0]), min(y0, m[1]), max(x1, m[2]), max(y1, m[3])
            bars.append((x0, y0, x1, y1))
        return bars


def parse_mag(text: str) -> DeviceShape:
    """Shapes of a saved .mag in internal units of 5 nm (a file without magscale is in 10 nm)."""
    shape = DeviceShape()
    if not text.startswith("magic"):
        raise ValueError("not a Magic layout")
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    numerator, denominator = (int(scale.group(1)), int(scale.group(2))) if scale else (1, 1)
    if numerator < 1 or denominator < 1 or (2 * numerator) % denominator:
        raise ValueError(f"magscale {numerator} {denominator} is not a whole number of 5 nm")
    factor = 2 * numerator // denominator
    layer = None
    for line in text.splitlines():
        heading = re.match(r"<< (\S+) >>", line)
        if heading:
            layer = heading.group(1)
            continue
        words = line.split()
        try:
            if words[:1] == ["rect"] and layer not in (None, "labels", "properties"):
                if len(words) != 5:
                    raise ValueError
                shape.rects.setdefault(layer, []).append(tuple(factor * int(w) for w in words[1:5]))
            elif words[:1] == ["rlabel"]:
                if len(words) < 8:
                    raise ValueError
                shape.labels[words[-1]] = (words[1], factor * int(words[2]), factor * int(words[3]))
        except ValueError:
            raise ValueError(f"unreadable line in generated device: {line!r}") from None
    if layer != "end":
        raise ValueError("generated device is cut short (no << end >>)")
    if not shape.rects:
        raise ValueError("generated device has no shapes")
    return shape
