import re
from pathlib import Path

import klayout.db as db
import pytest

from dendrite import DescriptionError, load, magic
from dendrite.checks.ring_closure import CONT_SPACE_UM
from dendrite.layout import ring
from dendrite.layout.drawing import M1_VIA1_END, UNIT_UM, Drawing

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = ROOT / "tests" / "cases" / "descriptions"
CELLS = {name: ROOT / "cells" / "primitives" / f"{name}.py" for name in ("substrate_ring", "nwell_ring")}

# case file, field the error must name
REFUSED = [
    ("ring_inner_width_under_minimum", "inner.width"),
    ("ring_inner_height_under_minimum", "inner.height"),
    ("ring_width_under_minimum", "width"),
    ("ring_width_off_grid", "width"),
    ("ring_inner_off_grid", "inner.height"),
    ("ring_crossing_unknown", "crossing"),
    ("ring_reordered_ports", "ports"),
    ("ring_nwell_reordered_ports", "ports"),
]

# case file, field, value just inside the limit
ACCEPTED = [
    ("ring_inner_at_minimum", "inner", (2.0, 2.0)),
    ("ring_width_at_minimum", "width", 0.30),
    ("ring_width_on_grid", "width", 0.305),
    ("ring_crossing_east", "crossing", "east"),
]

WRITTEN = {**CELLS, **{case: DESCRIPTIONS / f"{case}.py" for case, *_ in ACCEPTED}}

# GDS layers
ACTIV, CONT, METAL1, PSD, NWELL, VIA1, METAL2 = (1, 0), (6, 0), (8, 0), (14, 0), (31, 0), (19, 0), (10, 0)
METAL1_TEXT = (8, 25)
SHAPES = [ACTIV, CONT, METAL1, PSD, NWELL, VIA1, METAL2]

# contacts of the row may stand at most as far apart as the ring-closure check allows, in um
CONTACT_GAP = CONT_SPACE_UM


def inner_box(cell) -> db.Box:
    return db.Box(0, 0, ring.units(cell.inner[0]), ring.units(cell.inner[1]))


def painted(drawing: Drawing, *layers: str) -> db.Region:
    region = db.Region()
    for layer, rect in drawing.paint:
        if layer in layers:
            region.insert(db.Box(*rect))
    return region.merged()


def loops_around(region: db.Region, box: db.Box) -> list[db.Polygon]:
    """Polygons of region with a hole that holds the whole box."""
    found = []
    for polygon in region.each():
        for hole in range(polygon.holes()):
            if (db.Region(box) - db.Region(db.Polygon(list(polygon.each_point_hole(hole))))).is_empty():
                found.append(polygon)
    return found


def ports_made(script: str) -> list[tuple[str, str, int]]:
    """(port, layer, port number) of every label in a script."""
    made = re.findall(r"^label (\S+) c (\S+)\nport make (\d+)$", script, re.M)
    assert len(made) == len(re.findall(r"^label ", script, re.M)), "a label without its own port make"
    return [(port, layer, int(number)) for port, layer, number in made]


# descriptions

@pytest.mark.parametrize("case, field", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused(case, field):
    path = DESCRIPTIONS / f"{case}.py"
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{path}: {field}: ")


@pytest.mark.parametrize("case, field, value", ACCEPTED, ids=[case for case, *_ in ACCEPTED])
def test_just_inside_limits_loads(case, field, value):
    cell = load(DESCRIPTIONS / f"{case}.py")
    assert cell.name == case
    assert getattr(cell, field) == value


# drawing

@pytest.mark.parametrize("name", sorted(WRITTEN))
def test_no_shape_near_the_inner_box(name):
    cell = load(WRITTEN[name])
    keep_out = inner_box(cell).enlarged(ring.RING_CLEAR - 1, ring.RING_CLEAR - 1)
    for layer, rect in ring.drawing(cell).paint:
        assert not db.Box(*rect).overlaps(keep_out), f"{layer} {rect} is within {ring.RING_CLEAR} units of the box"


@pytest.mark.parametrize("name", sorted(WRITTEN))
def test_loops_are_closed_on_each_layer(name):
    cell = load(WRITTEN[name])
    drawing = ring.drawing(cell)
    tie, contact, *_ = ring.LAYERS[cell.tie]
    box = inner_box(cell)

    assert len(loops_around(painted(drawing, "metal1"), box)) == 1
    assert len(loops_around(painted(drawing, tie, contact), box)) == 1
    if cell.tie == "n+":
        assert len(loops_around(painted(drawing, "nwell"), box)) == 1
    else:
        assert painted(drawing, "nwell").is_empty()

    # a contact row all the way round, at the corners too
    gap = round(CONTACT_GAP / 2 / UNIT_UM)
    row = painted(drawing, contact).sized(gap).merged()
    assert len(loops_around(row, box)) == 1
    outer = painted(drawing, tie).bbox()
    width = ring.units(cell.width)
    for x, y in ((outer.left, outer.bottom), (outer.left, outer.top - width),
                 (outer.right - width, outer.bottom), (outer.right - width, outer.top - width)):
        corner = db.Region(db.Box(x, y, x + width, y + width))
        assert not (painted(drawing, contact) & corner).is_empty(), f"no contact in the corner at {x}, {y}"


@pytest.mark.parametrize("name", sorted(WRITTEN))
def test_crossing_on_metal2_with_via1_at_both_ends(name):
    cell = load(WRITTEN[name])
    drawing = ring.drawing(cell)
    box = inner_box(cell)
    metal1 = painted(drawing, "metal1")
    metal2 = painted(drawing, "metal2")
    vias = [db.Box(*rect) for layer, rect in drawing.paint if layer == "via1"]
    loop = db.Region(loops_around(metal1, box)[0])
    hole = db.Region(db.Polygon(list(loops_around(metal1, box)[0].each_point_hole(0))))

    assert metal2.count() == 1 and len(vias) == 2
    assert not (metal2 & loop).is_empty(), "Metal2 does not cross the loop"
    for via in vias:
        assert (db.Region(via) - metal2).is_empty()
        assert (db.Region(via) & loop).is_empty(), "a Via1 lands on the loop"
        # Metal1 of at least 0.29 x 0.29 um round the via, for a block's via stack
        pad = db.Region(via.enlarged(M1_VIA1_END, M1_VIA1_END))
        assert (pad - metal1).is_empty()
    inside = [via for via in vias if (db.Region(via) - hole).is_empty()]
    outside = [via for via in vias if (db.Region(via) & db.Region(loop.bbox())).is_empty()]
    assert len(inside) == 1 and len(outside) == 1

    # the middle of the named side
    side = {"west": box.left, "east": box.right, "south": box.bottom, "north": box.top}[cell.crossing]
    middle = box.center()
    for via in vias:
        if cell.crossing in ("west", "east"):
            assert abs(via.center().y - middle.y) <= 1 and (via.center().x < side) == (cell.crossing == "west")
        else:
            assert abs(via.center().x - middle.x) <= 1 and (via.center().y < side) == (cell.crossing == "south")


@pytest.mark.parametrize("name", sorted(WRITTEN))
def test_every_port_is_made_on_painted_metal1(name):
    cell = load(WRITTEN[name])
    drawing = ring.drawing(cell)
    script = magic.script(cell, {}, f"{name}.gds", f"{name}.lef")
    made = ports_made(script)
    metal1 = painted(drawing, "metal1")
    loop = db.Region(loops_around(metal1, inner_box(cell))[0])

    assert {port for port, *_ in made} == set(cell.ports)
    for port, layer, number in made:
        assert layer == "metal1" and number == cell.ports.index(port) + 1, port
    ring_net, carried = cell.ports
    for port, layer, rect in drawing.labels:
        label = db.Region(db.Box(*rect))
        assert (label - metal1).is_empty(), f"{port} is not on painted Metal1"
        assert (label & loop).is_empty() != (port == ring_net), f"{port} is on the wrong piece of Metal1"
    assert [port for port, *_ in drawing.labels].count(carried) == 2


# GDS and LEF from Magic

@pytest.fixture(scope="module")
def built(magic_ready, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    cells = {}
    for name, path in CELLS.items():
        cell = load(path)
        script = folder / f"{name}.tcl"
        script.write_text(magic.script(cell, {}, f"{name}.gds", f"{name}.lef"))
        magic.run_magic(script, folder)
        cells[name] = cell
    return folder, cells


def gds_layers(path: Path) -> tuple[dict, list[tuple[str, db.Point]], float]:
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    regions, texts = {}, []
    for layer in SHAPES:
        index = layout.find_layer(*layer)
        regions[layer] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
    index = layout.find_layer(*METAL1_TEXT)
    assert index is not None, f"no Metal1 text layer in {path.name}"
    for shape in top.shapes(index).each():
        if shape.is_text():
            texts.append((shape.text.string, db.Point(shape.text.x, shape.text.y)))
    return regions, texts, layout.dbu


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gds_keeps_the_inner_box_clear(name, built):
    folder, cells = built
    regions, _, dbu = gds_layers(folder / f"{name}.gds")
    cell = cells[name]
    box = db.Region(db.DBox(0, 0, *cell.inner).to_itype(dbu))
    implant = PSD if cell.tie == "p+" else NWELL

    assert not regions[implant].is_empty(), f"no {implant} in {name}"
    for layer, region in regions.items():
        assert (region & box).is_empty(), f"{layer} reaches into the inner box"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_gds_loops_and_crossing(name, built):
    folder, cells = built
    regions, texts, dbu = gds_layers(folder / f"{name}.gds")
    cell = cells[name]
    box = db.DBox(0, 0, *cell.inner).to_itype(dbu)

    for layer in (ACTIV, METAL1):
        assert len(loops_around(regions[layer], box)) == 1, f"{layer} is no closed loop"
    row = regions[CONT].sized(round(CONTACT_GAP / 2 / dbu)).merged()
    assert len(loops_around(row, box)) == 1, "the contact row is broken"
    tie = db.Region(loops_around(regions[ACTIV], box)[0])
    well = regions[PSD] if cell.tie == "p+" else regions[NWELL]
    assert (tie - well).is_empty(), "the tie is not wholly in its implant or well"

    assert regions[METAL2].count() == 1
    assert regions[VIA1].count() == 2
    assert (regions[VIA1] - regions[METAL2]).is_empty()
    assert (regions[VIA1] - regions[METAL1]).is_empty()

    metal1 = regions[METAL1]
    assert sorted({port for port, _ in texts}) == sorted(cell.ports)
    for port, point in texts:
        assert metal1.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() >= 1, port

    lef = (folder / f"{name}.lef").read_text()
    assert re.findall(r"^\s*PIN (\S+)", lef, re.M) == list(cell.ports)
