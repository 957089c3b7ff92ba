"""Ring closure: each guard ring is one closed loop on Activ, Cont and Metal1 around its inner box."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ..description import GRID_UM, DescriptionError, Ring, load
from . import CANT_RUN, FAIL, LAYERS, PASS, TEXT, CheckError, judge_files, read_layout

LOOP_LAYERS = ("Activ", "Cont", "Metal1")

# The ring writer spaces its contacts 0.18 to 0.215 um apart on any ring it accepts, corners
# included, and a missing contact leaves at least 0.52 um.
CONT_SPACE_UM = 0.22

def read_ring(path: str | Path) -> Ring:
    try:
        cell = load(path)
    except DescriptionError as error:
        raise CheckError(str(error)) from None
    if not isinstance(cell, Ring):
        raise CheckError(f"{path}: {cell.name} is not a ring (family {cell.family})")
    return cell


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


class RingCheck:
    """One ring's cell in the GDS, against its description."""

    def __init__(self, layout: db.Layout, ring: Ring):
        self.ring = ring
        self.layout = layout
        self.cell = layout.cell(ring.name)
        if self.cell is None:
            raise CheckError(f"{ring.name}: no such cell in the GDS")
        self.dbu = layout.dbu
        self.grid = round(GRID_UM / self.dbu)
        x0, y0, x1, y1 = (round(value / self.dbu) for value in ring.inner_box())
        self.inner = db.Region(db.Box(x0, y0, x1, y1))
        self.shapes = {name: layer_region(layout, self.cell, name) for name in LOOP_LAYERS}

    def where(self, point: db.Point) -> str:
        return f"{point.x * self.dbu:.3f}, {point.y * self.dbu:.3f}"

    def failure(self, layer: str, what: str, places) -> list[str]:
        return [f"{self.ring.name}: {layer}: {what} at {self.where(place)}"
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
        metal_loops = self.loop_nets(extractor, layers, "Metal1")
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
            for layer, found in (("Metal1", metal_loops), ("Activ", self.loop_nets(extractor, layers, "Activ"))):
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

    def loop_nets(self, extractor: db.LayoutToNetlist, layers: dict, layer: str) -> list[tuple[int, db.Point]]:
        """Net and a point inside of each closed loop of a layer, none when the loop is open."""
        found = []
        for loop in loops(self.shapes[layer], self.inner):
            # the bbox centre of a loop lies in its hole, so the probe goes into its largest trapezoid
            piece = max(loop.decompose_trapezoids(), key=lambda part: part.area())
            points = list(piece.each_point())
            inside = db.Point(round(sum(point.x for point in points) / len(points)),
                              round(sum(point.y for point in points) / len(points)))
            net = extractor.probe_net(layers[layer], inside)
            if net is None:
                raise CheckError(f"{self.ring.name}: {layer}: no net found inside the loop at {self.where(inside)}")
            found.append((net.cluster_id, inside))
        return found

    def failures(self) -> list[str]:
        out = []
        for layer in LOOP_LAYERS:
            out += self.reaching(layer) + self.opening(layer)
        return out + self.ports()


def check_ring(layout: db.Layout, ring: Ring) -> list[str]:
    """Failures of one ring, empty when it is closed on every loop layer."""
    return RingCheck(layout, ring).failures()


def check(gds: str | Path, description: str | Path) -> list[str]:
    ring = read_ring(description)
    return check_ring(read_layout(gds), ring)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m dendrite.checks.ring_closure",
        description="Check that each guard ring is closed on Activ, Cont and Metal1 around its inner box.",
        epilog=f"Exit {PASS} when every ring is closed, {FAIL} when one is not, {CANT_RUN} when one can't be checked.")
    parser.add_argument("pairs", nargs="+", metavar="GDS DESCRIPTION")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("give a GDS and a description for every ring")

    def judge(pair: tuple[str, str]) -> tuple[list[str], bool]:
        gds, description = pair
        ring = read_ring(description)
        failures = check_ring(read_layout(gds), ring)
        return failures or [f"{ring.name}: ring closed on {', '.join(LOOP_LAYERS)}"], bool(failures)

    return judge_files("ring_closure", zip(args.pairs[::2], args.pairs[1::2]), judge)


if __name__ == "__main__":
    sys.exit(main())
