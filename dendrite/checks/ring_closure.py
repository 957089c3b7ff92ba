"""Ring closure: each guard ring is one closed loop on Activ, Cont and Metal1 around its inner box."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..description import GRID_UM, Block, DescriptionError, Ring, load, load_all
from ..layout.block import place
from ..layout.drawing import UNIT_UM, Rect
from . import CANT_RUN, FAIL, LAYERS, PASS, TEXT, CheckError, judge_files, read_layout, top_cell

LOOP_LAYERS = ("Activ", "Cont", "Metal1")

# The ring writer spaces its contacts 0.18 to 0.215 um apart on any ring it accepts, corners
# included, and a missing contact leaves at least 0.52 um.
CONT_SPACE_UM = 0.22

# a block's nets, up to its Metal3 tracks and Metal4 drops
NET_LAYERS = ("Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4")
NET_METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

# Magic grows these round diffusion, past the cell's drawn extent, so they don't count in an enclosure
IMPLANTS = ("pSD", "nSD")


def read_description(path: str | Path) -> Ring | Block:
    """A ring, or a block with its leaf cells resolved."""
    try:
        cell = load(path)
        if isinstance(cell, Block):
            return read_block(Path(path), cell)
    except DescriptionError as error:
        raise CheckError(str(error)) from None
    if not isinstance(cell, Ring):
        raise CheckError(f"{path}: {cell.name} is not a ring or a block (family {cell.family})")
    return cell


def read_ring(path: str | Path) -> Ring:
    cell = read_description(path)
    if not isinstance(cell, Ring):
        raise CheckError(f"{path}: {cell.name} is not a ring (family {cell.family})")
    return cell


def description_folders(path: Path) -> list[Path]:
    """Where a block's leaf descriptions are looked for: its own folder, then each folder of the project's cells/."""
    folders = [path.resolve().parent]
    for parent in path.resolve().parents:
        if (parent / "cells").is_dir():
            folders += sorted(folder for folder in (parent / "cells").iterdir() if folder.is_dir())
            break
    return folders


def read_block(path: Path, block: Block) -> Block:
    folders = description_folders(path)
    leaves = []
    for name in sorted({instance.cell for instance in block.instances}):
        found = [folder / f"{name}.py" for folder in folders if (folder / f"{name}.py").is_file()]
        if not found:
            raise CheckError(f"{path}: no description of {name} beside the block or in the project's cells/")
        leaves.append(found[0])
    block = load_all([*leaves, path])[-1]

    rings = [instance for instance in block.instances if isinstance(block.children[instance.cell], Ring)]
    if not rings:
        raise CheckError(f"{path}: {block.name} holds no ring")
    for ring in rings:
        own = own_port(block, ring.name)
        if own not in block.port_order:
            raise CheckError(f"{path}: {ring.name}.{block.children[ring.cell].ports[0]} is on {own}, "
                             f"which is no port of {block.name}")
    return block


def own_port(block: Block, ring: str) -> str:
    """The net that the block joins to the ring's own pin (VSS of a substrate ring)."""
    cell = block.children[block.instance(ring).cell]
    return block.pins()[(ring, cell.ports[0])]


def layer_region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        raise CheckError(f"{cell.name}: {name}: no shapes on {layer}/{datatype}")
    # polygons that touch only at a corner are kept apart, because a point joins nothing
    return region.merged(True, 0)


def holes(polygon: db.Polygon) -> list[db.Polygon]:
    return [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def loops(region: db.Region, inner: db.Region) -> list[db.Polygon]:
    """Polygons of the region with a hole over the inner box."""
    return [polygon for polygon in region.merged(True, 0).each()
            if any(not (db.Region(hole) & inner).is_empty() for hole in holes(polygon))]


def closing(region: db.Region, distance: int) -> db.Region:
    return (region.sized(distance).sized(-distance) | region).merged(True, 0)


def gap_places(region: db.Region, inner: db.Region, grid: int) -> list[db.Point]:
    """Centres of the gaps of an open loop.

    The loop is closed by growing and shrinking it back by the smallest of a doubling ladder of
    distances, and the filled pieces that touch both its hole and the outside are the gaps. A distance of half
    the inner box's smaller side would fill the hole itself, so a wider gap is looked for on the
    sides instead."""
    box = inner.bbox()
    limit = min(box.width(), box.height()) // 2 - grid
    distances = []
    distance = grid
    while distance < limit:
        distances.append(distance)
        distance *= 2
    distances.append(limit)

    for distance in distances:
        closed = closing(region, distance)
        found = loops(closed, inner)
        if not found:
            continue
        loop = found[0]
        inside = db.Region([hole for hole in holes(loop) if not (db.Region(hole) & inner).is_empty()])
        outside = db.Region(loop.bbox().enlarged(distance, distance)) - db.Region(db.Polygon(list(loop.each_point_hull())))
        pieces = (closed - region).merged(True, 0)
        # a gap joins the hole to the outside, a notch between two shapes only one of them
        gaps = pieces.interacting(inside).interacting(outside)
        if gaps.is_empty():
            gaps = pieces
        # pieces beside each other (on both sides of a bar drawn through a gap) are one gap
        return [polygon.bbox().center() for polygon in gaps.sized(distance).merged(True, 0).each()]
    return side_places(region, inner)


def side_places(region: db.Region, inner: db.Region) -> list[db.Point]:
    """Middle of each side of the inner box across which the loop leaves a free path outward."""
    box, outline = inner.bbox(), region.bbox()
    frame = outline.enlarged(1000, 1000)
    sides = {
        "north": (db.Box(box.left, box.top, box.right, frame.top), "top"),
        "south": (db.Box(box.left, frame.bottom, box.right, box.bottom), "bottom"),
        "east": (db.Box(box.right, box.bottom, frame.right, box.top), "right"),
        "west": (db.Box(frame.left, box.bottom, box.left, box.top), "left"),
    }
    places = []
    for strip, edge in sides.values():
        free = db.Region(strip) - region
        for part in free.merged(True, 0).each():
            extent = part.bbox()
            if edge in ("top", "bottom"):
                crosses = extent.bottom == strip.bottom and extent.top == strip.top
            else:
                crosses = extent.left == strip.left and extent.right == strip.right
            if not crosses:
                continue
            # the part of the free path over the outer half of the band, where the ring should be
            band = {
                "top": db.Box(strip.left, (box.top + outline.top) // 2, strip.right, outline.top),
                "bottom": db.Box(strip.left, outline.bottom, strip.right, (box.bottom + outline.bottom) // 2),
                "right": db.Box((box.right + outline.right) // 2, strip.bottom, outline.right, strip.top),
                "left": db.Box(outline.left, strip.bottom, (box.left + outline.left) // 2, strip.top),
            }[edge]
            over = db.Region(part) & db.Region(band)
            places.append((over if not over.is_empty() else db.Region(part)).bbox().center())
    return places or [box.center()]


class LoopCheck:
    """The loop layers of one ring round its inner box, in the coordinates that they are given in."""

    def __init__(self, name: str, shapes: dict[str, db.Region], inner: db.Region, dbu: float):
        self.name = name
        self.shapes = shapes
        self.inner = inner
        self.dbu = dbu
        self.grid = round(GRID_UM / dbu)

    def where(self, point: db.Point) -> str:
        return f"{point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}"

    def failure(self, layer: str, what: str, places) -> list[str]:
        return [f"{self.name}: {layer}: {what} at {self.where(place)}"
                for place in sorted(places, key=lambda point: (point.x, point.y))]

    def reaching(self, layer: str) -> list[str]:
        reach = (self.shapes[layer] & self.inner).merged(True, 0)
        return self.failure(layer, "ring reaches into the inner box", [piece.bbox().center() for piece in reach.each()])

    def loop_shapes(self, layer: str) -> db.Region:
        if layer != "Cont":
            return self.shapes[layer]
        # octagonal corners, so that the two contacts beside a missing corner contact stay apart
        return self.shapes[layer].sized(round(CONT_SPACE_UM / self.dbu) // 2, 1).merged(True, 0)

    def closed(self, layer: str) -> bool:
        return bool(loops(self.loop_shapes(layer), self.inner))

    def opening(self, layer: str) -> list[str]:
        if self.closed(layer):
            return []
        return self.failure(layer, "ring open", gap_places(self.loop_shapes(layer), self.inner, self.grid))

    def loop_failures(self) -> list[str]:
        out = []
        for layer in LOOP_LAYERS:
            out += self.reaching(layer) + self.opening(layer)
        return out

    def loop_points(self, layer: str) -> list[db.Point]:
        """A point on each closed loop of a layer, none when the loop is open."""
        found = []
        for loop in loops(self.shapes[layer], self.inner):
            # the bbox centre of a loop lies in its hole, so the point goes into its largest trapezoid
            piece = max(loop.decompose_trapezoids(), key=lambda part: part.area())
            points = list(piece.each_point())
            found.append(db.Point(round(sum(point.x for point in points) / len(points)),
                                  round(sum(point.y for point in points) / len(points))))
        return found

    def loop_nets(self, extractor: db.LayoutToNetlist, region: db.Region,
                  layer: str) -> list[tuple[int, db.Point]]:
        """Net and a point of each closed loop of a layer."""
        found = []
        for point in self.loop_points(layer):
            net = extractor.probe_net(region, point)
            if net is None:
                raise CheckError(f"{self.name}: {layer}: no net found inside the loop at {self.where(point)}")
            found.append((net.cluster_id, point))
        return found


class RingCheck(LoopCheck):
    """One ring's cell in the GDS, against its description."""

    def __init__(self, layout: db.Layout, ring: Ring):
        self.ring = ring
        self.layout = layout
        self.cell = layout.cell(ring.name)
        if self.cell is None:
            raise CheckError(f"{ring.name}: no such cell in the GDS")
        dbu = layout.dbu
        x0, y0, x1, y1 = (round(value / dbu) for value in ring.inner_box())
        super().__init__(ring.name, {name: layer_region(layout, self.cell, name) for name in LOOP_LAYERS},
                         db.Region(db.Box(x0, y0, x1, y1)), dbu)

    def ports(self) -> list[str]:
        """Every label on metal, the ring's own port on the net of the Metal1 loop with every closed Activ and
        Metal1 loop on that net, and each other port's labels on one net apart from it.

        signoff's lvs can't judge a cell with no device, so this is what stands in for it on a ring.
        Nets run through Activ, Cont, Metal1, Via1 and Metal2."""
        extractor, layers = self.extract()
        labels = self.labels(extractor, layers)
        own = self.ring.ports[0]
        failures = []

        # labels on no metal
        for name in sorted({name for name, *_ in labels}):
            for metal in ("Metal1", "Metal2"):
                failures += self.failure(metal, f"{name} on no metal",
                                         [place for label, layer, place, net in labels
                                          if label == name and layer == metal and net is None])
        for port in self.ring.ports:
            if not any(name == port for name, *_ in labels):
                failures.append(f"{self.ring.name}: {port}: no label on Metal1 or Metal2")
        on_metal = [(name, layer, place, net) for name, layer, place, net in labels if net is not None]

        # An open Metal1 loop already fails the ring, and it has no one net to hold the own port to. The own
        # port's labels are then only held to one net among themselves, and a short is judged against that net.
        metal_loops = self.loop_nets(extractor, layers["Metal1"], "Metal1")
        ring_nets = {net for net, _ in metal_loops}
        if ring_nets:
            places = {}
            for name, layer, place, net in on_metal:
                if name == own and net not in ring_nets:
                    places.setdefault(layer, []).append(place)
            for layer, found in sorted(places.items()):
                failures += self.failure(layer, f"{own} not on the ring", found)
            on_metal = [label for label in on_metal if label[0] != own or label[3] in ring_nets]
        else:
            ring_nets = {net for name, _, _, net in on_metal if name == own}

        # each port on one net
        for port in self.ring.ports:
            found = [(layer, place, net) for name, layer, place, net in on_metal if name == port]
            if not found:
                continue
            for layer in ("Metal1", "Metal2"):
                failures += self.failure(layer, f"{port} open", [place for metal, place, net in found
                                                                 if metal == layer and net != found[0][2]])

        # every loop on the own port's net
        own_nets = {net for name, _, _, net in on_metal if name == own and net in ring_nets}
        if len(own_nets) == 1 and metal_loops:
            activ_loops = self.loop_nets(extractor, layers["Activ"], "Activ")
            for layer, found in (("Metal1", metal_loops), ("Activ", activ_loops)):
                failures += self.failure(layer, f"loop apart from {own}",
                                         [place for net, place in found if net not in own_nets])

        # every other label apart from the ring
        for name in sorted({name for name, *_ in on_metal} - {own}):
            places = [place for label, _, place, net in on_metal if label == name and net in ring_nets]
            failures += self.failure("Metal1", f"ring shorted to {name}", places)
        return failures

    def extract(self) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
        layout = self.layout
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.cell, []))
        layers = {}
        for name in ("Activ", "Cont", "Metal1", "Via1", "Metal2"):
            index = layout.find_layer(*LAYERS[name])
            layers[name] = extractor.make_layer(index if index is not None else layout.layer(), name)
            extractor.connect(layers[name])
        for first, second in (("Activ", "Cont"), ("Cont", "Metal1"), ("Metal1", "Via1"), ("Via1", "Metal2")):
            extractor.connect(layers[first], layers[second])
        extractor.extract_netlist()
        return extractor, layers

    def labels(self, extractor: db.LayoutToNetlist, layers: dict) -> list[tuple[str, str, db.Point, int | None]]:
        """(label, metal, place, net) of every label on the Metal1 and Metal2 text layers, with no net on no metal."""
        out = []
        for metal in ("Metal1", "Metal2"):
            index = self.layout.find_layer(*TEXT[metal])
            if index is None:
                continue
            for text in db.Texts(self.cell.begin_shapes_rec(index)).each():
                net = extractor.probe_net(layers[metal], text.position())
                out.append((text.string, metal, text.position(), None if net is None else net.cluster_id))
        return out

    def failures(self) -> list[str]:
        return self.loop_failures() + self.ports()


def check_ring(layout: db.Layout, ring: Ring) -> list[str]:
    """Failures of one ring, empty when it is closed on every loop layer."""
    return RingCheck(layout, ring).failures()


# block mode

class DrawnExtent:
    """Stands in for a leaf's Drawing in place(): the box of the leaf's drawn shapes in the GDS, in 5 nm units."""

    def __init__(self, box: db.Box, dbu: float):
        self.box = box
        self.dbu = dbu

    def extent(self) -> Rect:
        return tuple(round(value * self.dbu / UNIT_UM) for value in (self.box.left, self.box.bottom,
                                                                      self.box.right, self.box.top))


def drawn_box(layout: db.Layout, cell: db.Cell) -> db.Box:
    """Box of every shape of the cell and below it, but the implants and the labels."""
    implants = {layout.find_layer(*LAYERS[name]) for name in IMPLANTS}
    region = db.Region()
    for index in layout.layer_indexes():
        if index not in implants:
            region.insert(db.Region(cell.begin_shapes_rec(index)))
    if region.is_empty():
        raise CheckError(f"{cell.name}: no drawn shapes in the GDS")
    return region.bbox()


class BlockCheck:
    """Each ring instance of a block in the block's GDS: its loops in place, the instances that it should
    hold, and the net of its loop."""

    def __init__(self, layout: db.Layout, block: Block, path: str | Path = "GDS"):
        self.block = block
        self.layout = layout
        self.dbu = layout.dbu
        self.top = top_cell(layout, path)
        if self.top.name != block.name:
            raise CheckError(f"{path}: the top cell is {self.top.name}, the description is {block.name}")
        self.rings = [instance for instance in block.instances if isinstance(block.children[instance.cell], Ring)]
        if not self.rings:
            raise CheckError(f"{block.source}: {block.name} holds no ring")
        self.placed = self.match()

    def match(self) -> dict[str, tuple[db.Cell, db.ICplxTrans]]:
        """Cell and placement in the GDS of every instance of the description.

        Instances are matched by cell, and a cell placed more than once by the nearest origin to the one
        that place() gives, nearest pair first."""
        found: dict[str, list[tuple[db.Cell, db.ICplxTrans]]] = {}
        for instance in self.top.each_inst():
            for trans in instance.cell_inst.each_cplx_trans():
                found.setdefault(instance.cell.name, []).append((instance.cell, trans))
        for instance in self.block.instances:
            if instance.cell not in found:
                kind = "ring instance" if isinstance(self.block.children[instance.cell], Ring) else "instance"
                raise CheckError(f"{self.block.name}: {kind} {instance.name} ({instance.cell}): no instance of "
                                 f"{instance.cell} in the GDS")

        extents = {name: DrawnExtent(drawn_box(self.layout, placements[0][0]), self.dbu)
                   for name, placements in found.items()}
        try:
            expected = place(self.block, extents)
        except DescriptionError as error:
            raise CheckError(f"{self.block.name}: the drawn boxes of the leaves in the GDS can't be placed: "
                             f"{error}") from None

        matched = {}
        for name in sorted({instance.cell for instance in self.block.instances}):
            wanted = [instance.name for instance in self.block.instances if instance.cell == name]
            pairs = []
            for instance in wanted:
                x, y = (round(value * UNIT_UM / self.dbu) for value in (expected[instance].x, expected[instance].y))
                for index, (_, trans) in enumerate(found[name]):
                    pairs.append(((trans.disp.x - x) ** 2 + (trans.disp.y - y) ** 2, instance, index))
            taken = set()
            for _, instance, index in sorted(pairs):
                if instance not in matched and index not in taken:
                    matched[instance] = found[name][index]
                    taken.add(index)
            for instance in wanted:
                if instance not in matched:
                    kind = "ring instance" if isinstance(self.block.children[name], Ring) else "instance"
                    count = len(found[name])
                    raise CheckError(f"{self.block.name}: {kind} {instance} ({name}): the GDS holds {count} "
                                     f"instance{'s' * (count != 1)} of {name}, the description {len(wanted)}")
        return matched

    def loops(self, ring: str) -> LoopCheck:
        """The ring instance's own loop layers and inner box, in the block."""
        cell, trans = self.placed[ring]
        shapes = {name: layer_region(self.layout, cell, name).transformed(trans) for name in LOOP_LAYERS}
        inner = db.Box(*(round(value / self.dbu) for value in self.block.children[cell.name].inner_box()))
        return LoopCheck(f"{self.block.name}: {ring}", shapes, db.Region(inner.transformed(trans)), self.dbu)

    def contents(self, ring: str) -> list[str]:
        return [instance.name for instance in self.block.instances if instance.inside == ring]

    def outside(self, ring: str, inner: db.Box) -> list[str]:
        """How far each instance meant to be inside reaches past the inner box, by its drawn shapes."""
        failures = []
        for name in self.contents(ring):
            cell, trans = self.placed[name]
            box = drawn_box(self.layout, cell).transformed(trans)
            reach = {"west": inner.left - box.left, "east": box.right - inner.right,
                     "south": inner.bottom - box.bottom, "north": box.top - inner.top}
            failures += [f"{self.block.name}: {ring}: {name} ({cell.name}) reaches {distance * self.dbu:.3f} um "
                         f"past the inner box on the {side}" for side, distance in reach.items() if distance > 0]
        return failures

    def extract(self) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
        """Nets of the flattened block from Activ to Metal4, with the diffusion cut at every gate."""
        layout = self.layout
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, self.top, []))

        def layer(name: str) -> db.Region:
            index = layout.find_layer(*LAYERS[name])
            return extractor.make_layer(index if index is not None else layout.layer(), name)

        layers = {name: layer(name) for name in NET_LAYERS}
        # Activ runs on under a gate, which would join each transistor's source to its drain
        layers["Activ"] = layers["Activ"] - layer("GatPoly")
        extractor.register(layers["Activ"], "diffusion")
        for name in NET_LAYERS:
            extractor.connect(layers[name])
        for first, second in zip(NET_LAYERS, NET_LAYERS[1:]):
            extractor.connect(layers[first], layers[second])
        extractor.extract_netlist()
        return extractor, layers

    def labels(self, extractor: db.LayoutToNetlist, layers: dict) -> list[tuple[str, str, db.Point, int | None]]:
        """(label, metal, place, net) of the block's own labels, with no net on no metal."""
        out = []
        for metal in NET_METALS:
            index = self.layout.find_layer(*TEXT[metal])
            if index is None:
                continue
            for text in db.Texts(self.top.shapes(index)).each():
                net = extractor.probe_net(layers[metal], text.position())
                out.append((text.string, metal, text.position(), None if net is None else net.cluster_id))
        return out

    def where(self, point: db.Point) -> str:
        return f"{point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}"

    def label_failures(self, labels: list) -> list[str]:
        return [f"{self.block.name}: {metal}: {name} on no metal at {self.where(place)}"
                for name, metal, place, net in labels if net is None]

    def net_failures(self, loop: LoopCheck, own: str, extractor: db.LayoutToNetlist, layers: dict,
                     labels: list) -> list[str]:
        """Every closed Metal1 and Activ loop on the net of each label of the own port, and on no other port."""
        own_nets = {net for name, _, _, net in labels if name == own and net is not None}
        if not own_nets:
            return [f"{loop.name}: {own}: no label of the block on metal from Metal1 to Metal4"]
        failures = []
        loop_nets = set()
        for layer in ("Metal1", "Activ"):
            found = loop.loop_nets(extractor, layers[layer], layer)
            loop_nets |= {net for net, _ in found}
            failures += loop.failure(layer, f"loop apart from {own}",
                                     [place for net, place in found if {net} != own_nets])
        for name in sorted({name for name, *_ in labels} - {own}):
            failures += loop.failure("Metal1", f"ring shorted to {name}",
                                     [place for label, _, place, net in labels if label == name and net in loop_nets])
        return failures

    def rings_judged(self) -> list[tuple[str, list[str]]]:
        """(ring instance, its failures) in the description's order, after the block's labels on no metal."""
        extractor, layers = self.extract()
        labels = self.labels(extractor, layers)
        judged = [("", self.label_failures(labels))]
        for ring in self.rings:
            own = own_port(self.block, ring.name)
            loop = self.loops(ring.name)
            failures = loop.loop_failures() + self.outside(ring.name, loop.inner.bbox())
            failures += self.net_failures(loop, own, extractor, layers, labels)
            judged.append((ring.name, failures))
        return judged

    def failures(self) -> list[str]:
        return [failure for _, found in self.rings_judged() for failure in found]

    def lines(self) -> tuple[list[str], bool]:
        """Printed lines: each failure, or a line for each ring that passed."""
        out = []
        failed = False
        for ring, failures in self.rings_judged():
            out += failures
            failed |= bool(failures)
            if ring and not failures:
                held = self.contents(ring)
                out.append(f"{self.block.name}: {ring}: ring closed on {', '.join(LOOP_LAYERS)}, "
                           f"on {own_port(self.block, ring)}" + (f", holding {', '.join(held)}" if held else ""))
        return out, failed


def check_block(layout: db.Layout, block: Block, path: str | Path = "GDS") -> list[str]:
    """Failures of every ring instance of a block, empty when each is closed, holds its instances and is on
    its port."""
    return BlockCheck(layout, block, path).failures()


def check(gds: str | Path, description: str | Path) -> list[str]:
    cell = read_description(description)
    if isinstance(cell, Block):
        return check_block(read_layout(gds), cell, gds)
    return check_ring(read_layout(gds), cell)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m dendrite.checks.ring_closure",
        description="Check that each guard ring is closed on Activ, Cont and Metal1 around its inner box. Given a "
                    "block, check each ring instance in place, the instances inside it and the net of its loop.",
        epilog=f"Exit {PASS} when every ring is closed, {FAIL} when one is not, {CANT_RUN} when one can't be checked.")
    parser.add_argument("pairs", nargs="+", metavar="GDS DESCRIPTION")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("give a GDS and a description for every ring or block")

    def judge(pair: tuple[str, str]) -> tuple[list[str], bool]:
        gds, description = pair
        cell = read_description(description)
        if isinstance(cell, Block):
            return BlockCheck(read_layout(gds), cell, gds).lines()
        failures = check_ring(read_layout(gds), cell)
        return failures or [f"{cell.name}: ring closed on {', '.join(LOOP_LAYERS)}"], bool(failures)

    return judge_files("ring_closure", zip(args.pairs[::2], args.pairs[1::2]), judge)


if __name__ == "__main__":
    sys.exit(main())
