"""Block cells: leaf instances placed in rows, the floating gate on Metal2, every other net on a Metal3 track."""

from __future__ import annotations

from dataclasses import dataclass

from ..description import Block, DescriptionError, Instance, Ring
from . import ring as ring_layout
from .drawing import M1_VIA1_END, UNIT_UM, VIA1, Drawing, Rect

# internal units of 5 nm
ROUTE = 60           # Metal2 stubs, Metal4 drops and Metal3 tracks, 0.30 um
GATE = 40            # the floating gate's Metal2, M2.a, narrow for its capacitance
PAD = 80             # Metal2 to Metal4 pad round a via, 0.16 um2 (M2.d to M4.d)
VIA = VIA1           # Via1 to Via3, which Magic cuts as 0.19 um
SPACE = 42           # M2.b, M3.b, M4.b
TRACK_PITCH = 120
CHANNEL_CLEAR = 100  # lowest shape above the channel to the first track
TRACK_LEAST = 200    # shortest track, so that a port label has room
STEP = 10            # search step of a via point along a pin
# via point to the edge of the pin under it: half the 0.19 um cut that Magic makes of a via square,
# and its 0.05 um enclosure
HOLD = 29
ROUTED = ("metal2", "metal3", "metal4")


@dataclass
class Placed:
    instance: Instance
    x: int
    y: int
    box: Rect

    @property
    def mirrored(self) -> bool:
        return self.instance.orientation == "FN"

    def rect(self, rect: Rect) -> Rect:
        x0, y0, x1, y1 = rect
        if self.mirrored:
            return (self.x - x1, self.y + y0, self.x - x0, self.y + y1)
        return (self.x + x0, self.y + y0, self.x + x1, self.y + y1)


@dataclass
class Pin:
    instance: str
    port: str
    net: str
    layer: str
    rect: Rect


class BlockDrawing(Drawing):
    """A block's own paint and labels, and its instances as (cell, orientation, x, y, instance name)."""

    def __init__(self, name: str):
        super().__init__(name)
        self.instances: list[tuple[str, str, int, int, str]] = []


def units(value: float) -> int:
    return round(value / UNIT_UM)


def square(x: int, y: int, side: int) -> Rect:
    return (x - side // 2, y - side // 2, x + side // 2, y + side // 2)


def bar(x0: int, y0: int, x1: int, y1: int, width: int) -> Rect:
    """A wire of width from one point to another on one axis, reaching width/2 past each end."""
    half = width // 2
    if x0 != x1 and y0 != y1:
        raise ValueError("a wire runs along one axis")
    return (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def apart(first: Rect, second: Rect, space: int) -> bool:
    return (first[2] + space <= second[0] or second[2] + space <= first[0]
            or first[3] + space <= second[1] or second[3] + space <= first[1])


def inside(inner: Rect, outer: Rect) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def um_point(x: int, y: int) -> str:
    return f"({x * UNIT_UM:.3f}, {y * UNIT_UM:.3f}) um"


# placement

def place(block: Block, drawings: dict[str, Drawing]) -> dict[str, Placed]:
    """Origins of every instance: rows from the bottom, ring contents top-aligned in the ring's inner box."""
    placed: dict[str, Placed] = {}
    space = units(block.space)
    height = units(block.row_height)

    def oriented(instance: Instance) -> Rect:
        return Placed(instance, 0, 0, (0, 0, 0, 0)).rect(drawings[instance.cell].extent())

    outer = [instance for instance in block.instances if not instance.inside]
    for row in sorted({instance.row for instance in outer}):
        cursor = 0
        for instance in sorted((i for i in outer if i.row == row), key=lambda i: i.order):
            box = oriented(instance)
            x, y = cursor - box[0], row * height - box[1]
            placed[instance.name] = Placed(instance, x, y, (x + box[0], y + box[1], x + box[2], y + box[3]))
            cursor = x + box[2] + space

    for index, instance in enumerate(block.instances):
        if instance.inside or not isinstance(block.children[instance.cell], Ring):
            continue
        inner = inner_box(block, placed[instance.name])
        contents = sorted((i for i in block.instances if i.inside == instance.name), key=lambda i: (i.row, i.order))
        cursor = inner[0]
        for content in contents:
            where = f"instances[{block.instances.index(content)}]"
            if content.row != 0:
                raise DescriptionError(block.source, f"{where}.row", "a ring holds one row, row 0")
            box = oriented(content)
            x, y = cursor - box[0], inner[3] - box[3]
            placed[content.name] = Placed(content, x, y, (x + box[0], y + box[1], x + box[2], y + box[3]))
            cursor = x + box[2] + space
            if not inside(placed[content.name].box, inner):
                raise DescriptionError(block.source, where,
                                       f"{content.name} does not fit the inner box of {instance.name}, "
                                       f"{(inner[2] - inner[0]) * UNIT_UM:.3f} x {(inner[3] - inner[1]) * UNIT_UM:.3f} um")

    # every instance against every other, but a ring against its own contents
    names = [instance.name for instance in block.instances]
    for later, name in enumerate(names):
        for other in names[:later]:
            first, second = block.instance(name), block.instance(other)
            if first.inside == other or second.inside == name:
                continue
            if not apart(placed[name].box, placed[other].box, 0):
                raise DescriptionError(block.source, f"instances[{later}]", f"{name} overlaps {other}")
    return placed


def inner_box(block: Block, ring: Placed) -> Rect:
    cell = block.children[ring.instance.cell]
    return ring.rect((0, 0, units(cell.inner[0]), units(cell.inner[1])))


def loop_boxes(block: Block, ring: Placed) -> tuple[Rect, Rect]:
    """Inner and outer edge of the ring's loop, in block coordinates."""
    cell = block.children[ring.instance.cell]
    inner = ring_layout.grow((0, 0, units(cell.inner[0]), units(cell.inner[1])), ring_layout.gap(cell))
    return ring.rect(inner), ring.rect(ring_layout.grow(inner, units(cell.width)))


# routing

class Occupancy:
    """Metal2 to Metal4 shapes by net; a shape of no net keeps clear of every net."""

    def __init__(self):
        self.shapes: dict[str, list[tuple[Rect, str | None, str]]] = {layer: [] for layer in ROUTED}

    def add(self, layer: str, rect: Rect, net: str | None, owner: str) -> None:
        if layer in self.shapes:
            self.shapes[layer].append((rect, net, owner))

    def blocker(self, layer: str, rect: Rect, net: str) -> str | None:
        for other, other_net, owner in self.shapes.get(layer, []):
            if (other_net is None or other_net != net) and not apart(rect, other, SPACE):
                return owner
        return None

    def first_blocker(self, shapes: list[tuple[str, Rect]], net: str) -> str | None:
        for layer, rect in shapes:
            found = self.blocker(layer, rect, net)
            if found:
                return f"{found} on {layer}"
        return None


def stack(x: int, y: int, lowest: str) -> list[tuple[str, Rect]]:
    """Vias and pads from a pin on `lowest` up to a Metal4 pad."""
    order = ["metal1", "metal2", "metal3", "metal4"]
    shapes = []
    for level in range(order.index(lowest), 3):
        shapes.append((f"via{level + 1}", square(x, y, VIA)))
        shapes.append((order[level + 1], square(x, y, PAD)))
    return shapes


def leaf_obstacles(block: Block, drawings: dict[str, Drawing], placed: dict[str, Placed],
                   occupancy: Occupancy) -> None:
    """Every leaf shape on Metal2 to Metal4, with the block net of the leaf label that it overlaps."""
    pins = block.pins()
    for name, where in placed.items():
        drawing = drawings[where.instance.cell]
        vias = [rect for layer, rect in drawing.paint if layer.startswith("via")]
        labels = [(pins[(name, port)], layer, rect) for port, layer, rect in drawing.labels]
        for layer, rect in drawing.paint:
            if layer in ROUTED:
                occupancy.add(layer, where.rect(rect), shape_net(layer, rect, labels, vias),
                              f"{name} ({where.instance.cell})")


def shape_net(layer: str, rect: Rect, labels: list[tuple[str, str, Rect]], vias: list[Rect]) -> str | None:
    """The net of a leaf shape from the (net, layer, rect) labels it lies over, or None for no one net.

    A shape over a label is taken as that pin's metal, which holds for the via stacks and strips that
    the leaf writers put on their pins. A strip that runs across other terminals' buses belongs to the
    label on its own layer or to the one it meets through a via."""
    over = [(net, label_layer, label) for net, label_layer, label in labels if not apart(rect, label, 0)]
    nets = {net for net, _, _ in over}
    if len(nets) > 1:
        nets = {net for net, label_layer, label in over
                if label_layer == layer or any(not apart(via, rect, 0) and not apart(via, label, 0) for via in vias)}
    return nets.pop() if len(nets) == 1 else None


def pins_of(block: Block, drawings: dict[str, Drawing], placed: dict[str, Placed]) -> list[Pin]:
    pins = block.pins()
    found = []
    for name, where in placed.items():
        for port, layer, rect in drawings[where.instance.cell].labels:
            found.append(Pin(name, port, pins[(name, port)], layer, where.rect(rect)))
    return found


def slide(rect: Rect, half: int) -> list[int]:
    """x of a via point along a pin, from its middle outward."""
    low, high = rect[0] + half, rect[2] - half
    if low > high:
        raise ValueError(f"a pin {(rect[2] - rect[0]) * UNIT_UM:.3f} um wide holds no via")
    middle = (low + high) // 2
    found = [middle]
    for distance in range(STEP, high - low + STEP, STEP):
        found += [x for x in (middle - distance, middle + distance) if low <= x <= high]
    return found


def paint(drawing: BlockDrawing, occupancy: Occupancy, shapes: list[tuple[str, Rect]], net: str, owner: str) -> None:
    for layer, rect in shapes:
        drawing.add(layer, rect)
        occupancy.add(layer, rect, net, owner)


def route_gate(block: Block, drawing: BlockDrawing, occupancy: Occupancy, pins: list[Pin],
               placed: dict[str, Placed]) -> None:
    """From the array's TOP pin in its gap, on Metal2 out past the array's edge, then to each gate pin."""
    net = block.gate
    members = [pin for pin in pins if pin.net == net]
    sources = [pin for pin in members if pin.port == "TOP" and pin.layer == "metal1"]
    if len(sources) != 1:
        raise ValueError(f"{block.source}: gate: the floating gate {net} needs exactly one array TOP pin")
    source = sources[0]
    targets = [pin for pin in members if pin is not source]
    start = centre(source.rect)
    points = [centre(pin.rect) for pin in targets]
    west = all(x < start[0] for x, _ in points)
    if not west and not all(x > start[0] for x, _ in points):
        raise ValueError(f"{block.source}: gate: the gate pins lie on both sides of the array's gap")
    array = placed[source.instance].box
    turn = array[0] - units(block.space) // 2 if west else array[2] + units(block.space) // 2
    far_x, spine = min(points) if west else max(points)

    shapes = [("metal2", bar(start[0], start[1], turn, start[1], GATE)),
              ("metal2", bar(turn, start[1], turn, spine, GATE)),
              ("metal2", bar(turn, spine, far_x, spine, GATE))]
    for x, y in points:
        shapes.append(("via1", square(x, y, VIA)))
        shapes.append(("metal2", square(x, y, VIA + 2 * M1_VIA1_END)))
        if y != spine:
            shapes.append(("metal2", bar(x, y, x, spine, GATE)))
    blocked = occupancy.first_blocker(shapes, net)
    if blocked:
        raise ValueError(f"{block.source}: gate: the route of {net} runs into {blocked}")
    paint(drawing, occupancy, shapes, net, f"gate {net}")


def centre(rect: Rect) -> tuple[int, int]:
    return (rect[0] + rect[2]) // 2, (rect[1] + rect[3]) // 2


@dataclass
class Drop:
    net: str
    owner: str
    layer: str
    xs: list[int]
    y: int


def route_ring_contents(block: Block, drawing: BlockDrawing, occupancy: Occupancy, pins: list[Pin],
                        placed: dict[str, Placed], drops: list[Drop]) -> None:
    """Every pin inside a ring leaves on Metal2: its own net to the loop, the carried net to the crossing,
    any other net across the south side to a via stack just outside."""
    for ring_name, ring in placed.items():
        cell = block.children[ring.instance.cell]
        if not isinstance(cell, Ring) or ring.instance.inside:
            continue
        nets = block.pins()
        own, carried = nets[(ring_name, cell.ports[0])], nets[(ring_name, cell.ports[1])]
        inner_edge, outer_edge = loop_boxes(block, ring)
        inner_pad = ring.rect(ring_layout.crossing_pads(cell)[0])
        stack_y = outer_edge[1] - SPACE - PAD // 2
        contents = [pin for pin in pins if block.instance(pin.instance).inside == ring_name and pin.net != block.gate]
        # pins that can't slide first
        contents.sort(key=lambda pin: (len(slide(pin.rect, HOLD)), pin.instance, pin.port))
        for pin in contents:
            owner = f"{pin.instance}.{pin.port}"
            y = centre(pin.rect)[1]
            tried = []
            for x in slide(pin.rect, HOLD):
                shapes = [("via1", square(x, y, VIA))]
                if pin.net == own:
                    side = (inner_edge[1] + outer_edge[1]) // 2
                    shapes += [("metal2", bar(x, y, x, side, ROUTE)), ("via1", square(x, side, VIA))]
                elif pin.net == carried:
                    # along the pin's axis first, so that the second leg runs in the gap beside the loop
                    pad_x, pad_y = centre(inner_pad)
                    if cell.crossing in ("west", "east"):
                        shapes += [("metal2", bar(x, y, pad_x, y, ROUTE)), ("metal2", bar(pad_x, y, pad_x, pad_y, ROUTE))]
                    else:
                        shapes += [("metal2", bar(x, y, x, pad_y, ROUTE)), ("metal2", bar(x, pad_y, pad_x, pad_y, ROUTE))]
                else:
                    shapes += [("metal2", bar(x, y, x, stack_y, ROUTE))] + stack(x, stack_y, "metal2")
                blocked = occupancy.first_blocker(shapes, pin.net)
                if blocked is None:
                    paint(drawing, occupancy, shapes, pin.net, owner)
                    if pin.net not in (own, carried):
                        drops.append(Drop(pin.net, owner, "metal4", [x], stack_y))
                    break
                tried.append(blocked)
            else:
                raise ValueError(f"{block.source}: nets.{pin.net}: no way out of {ring_name} for {owner}: "
                                 f"{sorted(set(tried))[0]}")


def outside_drops(block: Block, pins: list[Pin], placed: dict[str, Placed]) -> list[Drop]:
    """Via points of the pins outside every ring: a ring's own net anywhere on its south side."""
    drops, leaves = [], []
    for pin in pins:
        instance = block.instance(pin.instance)
        if instance.inside or pin.net == block.gate:
            continue
        owner = f"{pin.instance}.{pin.port}"
        cell = block.children[instance.cell]
        if isinstance(cell, Ring):
            if pin.port == cell.ports[0]:
                inner_edge, outer_edge = loop_boxes(block, placed[pin.instance])
                side = (outer_edge[0], outer_edge[1], outer_edge[2], inner_edge[1])
                drops.append(Drop(pin.net, owner, "metal1", slide(side, HOLD), centre(side)[1]))
            elif inside(pin.rect, loop_boxes(block, placed[pin.instance])[1]):
                continue   # the crossing's inner pad, which the contents reach
            else:
                drops.append(Drop(pin.net, owner, "metal1", [centre(pin.rect)[0]], centre(pin.rect)[1]))
            continue
        leaves.append(Drop(pin.net, owner, pin.layer, slide(pin.rect, HOLD), centre(pin.rect)[1]))
    return drops + merge_abutted(leaves, pins)


def merge_abutted(drops: list[Drop], pins: list[Pin]) -> list[Drop]:
    """One drop for the pins of one net that abut in a line, as the rails of abutted logic leaves do."""
    rects = {f"{pin.instance}.{pin.port}": pin.rect for pin in pins}
    merged: list[tuple[Drop, Rect | None]] = []
    for drop in sorted(drops, key=lambda drop: rects[drop.owner][0] if drop.owner in rects else 0):
        rect = rects.get(drop.owner) if drop.layer == "metal1" else None
        for index, (other, span) in enumerate(merged):
            if (rect is not None and span is not None and other.net == drop.net and other.layer == drop.layer
                    and (span[1], span[3]) == (rect[1], rect[3]) and span[0] <= rect[2] and rect[0] <= span[2]):
                union = (min(span[0], rect[0]), span[1], max(span[2], rect[2]), span[3])
                merged[index] = (Drop(drop.net, other.owner, drop.layer, slide(union, HOLD), drop.y), union)
                break
        else:
            merged.append((drop, rect))
    return [drop for drop, _ in merged]


def route_channel(block: Block, drawing: BlockDrawing, occupancy: Occupancy, drops: list[Drop],
                  placed: dict[str, Placed]) -> dict[str, Rect]:
    """One Metal3 track a net below the lowest shape, one Metal4 drop a via point."""
    nets = sorted({drop.net for drop in drops}, key=lambda net: (net not in block.port_order,
                                                                  block.port_order.index(net) if net in block.port_order else 0,
                                                                  net))
    lowest = min([where.box[1] for where in placed.values()]
                 + [rect[1] for layer in ROUTED for rect, _, _ in occupancy.shapes[layer]])
    top = lowest - CHANNEL_CLEAR - ROUTE // 2
    track_y = {net: top - index * TRACK_PITCH for index, net in enumerate(nets)}

    chosen: dict[str, list[int]] = {net: [] for net in nets}
    for drop in sorted(drops, key=lambda drop: (len(drop.xs) > 1, drop.xs[0], drop.net, drop.owner)):
        tried = []
        for x in drop.xs:
            shapes = stack(x, drop.y, drop.layer) if drop.layer != "metal4" else []
            shapes += [("metal4", bar(x, drop.y, x, track_y[drop.net], ROUTE)),
                       ("metal4", square(x, track_y[drop.net], PAD)),
                       ("via3", square(x, track_y[drop.net], VIA)),
                       ("metal3", square(x, track_y[drop.net], PAD))]
            blocked = occupancy.first_blocker(shapes, drop.net)
            if blocked is None:
                paint(drawing, occupancy, shapes, drop.net, drop.owner)
                chosen[drop.net].append(x)
                break
            tried.append(blocked)
        else:
            raise ValueError(f"{block.source}: nets.{drop.net}: no room for the drop from {drop.owner}: "
                             f"{sorted(set(tried))[0]}")

    tracks = {}
    for net in nets:
        left, right = min(chosen[net]), max(chosen[net])
        if right - left < TRACK_LEAST:
            right = left + TRACK_LEAST
        tracks[net] = bar(left, track_y[net], right, track_y[net], ROUTE)
        paint(drawing, occupancy, [("metal3", tracks[net])], net, f"track {net}")
    return tracks


def drawing(block: Block, drawings: dict[str, Drawing]) -> BlockDrawing:
    placed = place(block, drawings)
    result = BlockDrawing(block.name)
    for instance in block.instances:
        where = placed[instance.name]
        result.instances.append((instance.cell, instance.orientation, where.x, where.y, instance.name))

    occupancy = Occupancy()
    leaf_obstacles(block, drawings, placed, occupancy)
    pins = pins_of(block, drawings, placed)
    if block.gate:
        route_gate(block, result, occupancy, pins, placed)
    drops: list[Drop] = []
    route_ring_contents(block, result, occupancy, pins, placed, drops)
    drops += outside_drops(block, pins, placed)
    tracks = route_channel(block, result, occupancy, drops, placed)

    for port in block.port_order:
        if port not in tracks:
            raise ValueError(f"{block.source}: ports: {port} reaches no track")
        result.label(port, "metal3", tracks[port])
    return result
