"""Magic Tcl for the primitives: kit transistors from the device generators, our own wiring, ties and labels."""

from __future__ import annotations

import hashlib
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .description import Cell, CmimArray, Inverter, Mos, Ring, TransmissionGate

# Magic's internal unit with the kit's magicrc (magscale 1 2)
UNIT_UM = 0.005

# design rules used in placement, in internal units
CONT = 32            # Cnt.a
CONT_ACTIV = 14      # Cnt.c, Cnt.d
CONT_SPACE = 36      # Cnt.b
M1_WIDTH = 32        # M1.a
M1_SPACE = 36        # M1.b
VIA1 = 40            # V1.a cut of 0.19 um, which Magic cuts from a 0.20 um via1 square
M1_VIA1_END = 10     # M1.c1
M2_VIA1_END = 10     # M2.c1
M2_WIDTH = 40        # M2.a
POLY_ACTIV = 14      # Gat.d
NWELL_PACTIV = 62    # NW.c
NWELL_NACTIV = 62    # NW.d
NWELL_NTAP = 48      # NW.e
NWELL_SPACE = 124    # NW.b
PSD_PACTIV = 6       # pSD.c1, which Magic grows around a p+ tie

# our own choices
RAIL = 96            # rail height
TAP = 60             # tie diffusion height, one contact row
TAP_CLEAR = 100      # tie diffusion to device diffusion
MARGIN = 60          # cell edge to the nearest drawn shape inside the rails
GAP = 180            # nmos diffusion to pmos diffusion in the inverter
PAD_CLEAR = 50       # gate contact to device diffusion
PAD_M1 = (104, 36)   # gate contact Metal1 pad, wide and short (M1.d)
STRAP = 32

Rect = tuple[int, int, int, int]

MAGICRC = "$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
DONE = "dendrite: script done"


def um(value: int) -> str:
    return f"{value * UNIT_UM:.3f}um"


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


def run_magic(script: Path, cwd: Path) -> subprocess.CompletedProcess:
    rcfile = os.path.expandvars(MAGICRC)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, str(Path(script).resolve())],
                            cwd=cwd, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
    # Magic exits 0 when it can't read the script, so the script's last word is looked for
    if result.returncode != 0 or DONE not in result.stdout:
        raise RuntimeError(f"magic failed on {script}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result


def device_shapes(devices: list[Mos], folder: Path) -> dict[str, DeviceShape]:
    """Generate each distinct transistor once with the kit's generator and read back its shapes."""
    folder.mkdir(parents=True, exist_ok=True)
    missing = {device_key(m): m for m in devices if not (folder / f"{device_key(m)}.mag").is_file()}
    if missing:
        lines = ["drc off", "crashbackups stop", "random seed 1"]
        for key, mos in missing.items():
            lines += [f"load query_{key}", "box 0 0 0 0",
                      f"magic::gencell sg13g2::{mos.device} dev {gencell_args(mos)}",
                      f"foreach child [cellname list children query_{key}] {{",
                      f"    load $child", f"    save {key}", "}"]
        lines += [f'puts "{DONE}"', "quit -noprompt"]
        script = folder / "query.tcl"
        script.write_text("\n".join(lines) + "\n")
        run_magic(script, folder)
        for key in missing:
            if not (folder / f"{key}.mag").is_file():
                raise RuntimeError(f"the generator wrote no {key}.mag")
    return {device_key(m): parse_mag((folder / f"{device_key(m)}.mag").read_text()) for m in devices}


class Drawing:
    """Shapes of one cell in internal units, turned into Magic Tcl."""

    def __init__(self, name: str):
        self.name = name
        self.paint: list[tuple[str, Rect]] = []
        self.devices: list[tuple[Mos, DeviceShape, int, int]] = []
        # other kit devices: generator, its arguments, lower-left corner of its bounding box
        self.generated: list[tuple[str, str, int, int]] = []
        self.labels: list[tuple[str, str, Rect]] = []

    def add(self, layer: str, rect: Rect) -> None:
        x0, y0, x1, y1 = rect
        self.paint.append((layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))

    def place(self, mos: Mos, shape: DeviceShape, x: int, y: int) -> None:
        """Put a device with its generator origin at (x, y)."""
        self.devices.append((mos, shape, x, y))

    def generate(self, device: str, arguments: str, llx: int, lly: int) -> None:
        """Put a kit device other than a transistor with the lower-left corner of its box at (llx, lly)."""
        self.generated.append((device, arguments, llx, lly))

    def label(self, port: str, layer: str, rect: Rect) -> None:
        self.labels.append((port, layer, rect))

    def tcl(self, gds: str, lef: str, ports: tuple[str, ...]) -> str:
        out = ["drc off", "crashbackups stop", "random seed 1", "snap internal",
               f"load {self.name}_devices", ""]
        out.append("# kit transistors")
        for index, (mos, shape, x, y) in enumerate(self.devices):
            llx, lly = x + shape.bbox[0], y + shape.bbox[1]
            out += [f"box {um(llx)} {um(lly)} {um(llx)} {um(lly)}",
                    f"magic::gencell sg13g2::{mos.device} {self.name}_m{index} {gencell_args(mos)}"]
        for index, (device, arguments, llx, lly) in enumerate(self.generated):
            out += [f"box {um(llx)} {um(lly)} {um(llx)} {um(lly)}",
                    f"magic::gencell sg13g2::{device} {self.name}_d{index} {arguments}"]
        out += ["", "# flat top cell", f"flatten -nolabels {self.name}", f"load {self.name}",
                f"cellname delete {self.name}_devices", ""]
        out.append("# wiring, ties and wells")
        for layer, rect in self.paint:
            out.append(f"box {' '.join(um(v) for v in rect)}; paint {layer}")
        out += ["", "# ports"]
        order = {port: index + 1 for index, port in enumerate(ports)}
        for port, layer, rect in self.labels:
            out += [f"box {' '.join(um(v) for v in rect)}",
                    f"label {port} c {layer}",
                    f"port make {order[port]}"]
        out += ["", "# views", "select top cell", f"gds write {gds}", f"lef write {lef}", f'puts "{DONE}"', "quit -noprompt"]
        return "\n".join(out) + "\n"


def _rail_and_tap(drawing: Drawing, x0: int, x1: int, y: int, net: str, tie: str) -> None:
    """Metal1 rail of height RAIL from y, with a contacted tie strip under it."""
    drawing.add("metal1", (x0, y, x1, y + RAIL))
    tap_y = y + (RAIL - TAP) // 2
    drawing.add(tie, (x0 + MARGIN, tap_y, x1 - MARGIN, tap_y + TAP))
    drawing.add(f"{tie}cont", (x0 + MARGIN + CONT_ACTIV, tap_y + CONT_ACTIV,
                               x1 - MARGIN - CONT_ACTIV, tap_y + TAP - CONT_ACTIV))
    drawing.label(net, "metal1", (x0, y, x1, y + RAIL))


def _shift(rect: Rect, dx: int, dy: int) -> Rect:
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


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


def _stack(cell: Cell, shapes: dict[str, DeviceShape], roles: dict, gates: str) -> Drawing:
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

    n_bars = [_shift(b, 0, y_n) for b in n_shape.bars()]
    p_bars = [_shift(b, 0, y_p) for b in p_shape.bars()]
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
    for net, spans in straps.items():
        _via_join(drawing, spans, gap_mid)
        x_a, x_b = spans[0]
        drawing.label(net, "metal1", (x_a, gap_mid - STRAP, x_b, gap_mid + STRAP))

    # gates
    n_poly = [_shift(r, 0, y_n) for r in n_shape.poly()]
    p_poly = [_shift(r, 0, y_p) for r in p_shape.poly()]
    busy = [span for spans in straps.values() for span in spans]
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


def inverter_roles(cell: Inverter) -> dict:
    """Odd bars carry the output, even bars go to the rails."""
    return {"nmos": ["Y" if i % 2 else "VSS" for i in range(cell.nmos.fingers + 1)],
            "pmos": ["Y" if i % 2 else "VDD" for i in range(cell.pmos.fingers + 1)]}


def transmission_gate_roles(cell: TransmissionGate) -> dict:
    return {"nmos": ["B" if i % 2 else "A" for i in range(cell.nmos.fingers + 1)],
            "pmos": ["B" if i % 2 else "A" for i in range(cell.pmos.fingers + 1)]}


def drawing_for(cell: Cell, shapes: dict[str, DeviceShape]) -> Drawing:
    if isinstance(cell, Ring):
        from .layout import ring
        return ring.drawing(cell)
    if isinstance(cell, CmimArray):
        from .layout import cmim_array
        return cmim_array.drawing(cell)
    if cell.nmos.fingers != cell.pmos.fingers:
        raise ValueError(f"{cell.source}: nmos.fingers: the layout needs as many pmos as nmos fingers")
    if isinstance(cell, Inverter):
        return _stack(cell, shapes, inverter_roles(cell), "joined")
    if isinstance(cell, TransmissionGate):
        return _stack(cell, shapes, transmission_gate_roles(cell), "apart")
    raise ValueError(f"{cell.source}: no layout writer for {type(cell).__name__}")


def script(cell: Cell, shapes: dict[str, DeviceShape], gds: str, lef: str) -> str:
    drawing = drawing_for(cell, shapes)
    return f"# Generated by dendrite.magic from {cell.source}\n" + drawing.tcl(gds, lef, cell.ports)
