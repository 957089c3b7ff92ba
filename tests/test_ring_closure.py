import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dendrite import NwellRing, SubstrateRing, magic
from dendrite.layout import ring as ring_writer
from dendrite.layout.drawing import CONT, UNIT_UM
from dendrite.checks import LAYERS, TEXT, ring_closure
from dendrite.checks.ring_closure import CheckError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "rings"
RINGS = ("substrate_ring", "nwell_ring")
CASE_NAMES = sorted(path.stem for path in CASES.glob("*.toml"))

# a printed place must lie within one contact pitch of the edit, the largest pitch of the built rings
PITCH_UM = 0.35

FAILURE = re.compile(r"(\w+): (Activ|Cont|Metal1|Metal2): (\w+ open|\w+ on no metal|\w+ not on the ring|loop apart from \w+|"
                     r"ring reaches into the inner box|ring shorted to \w+) at (-?\d+\.\d{3}), (-?\d+\.\d{3})")


@pytest.fixture(scope="session")
def built_rings(magic_ready, tmp_path_factory):
    """GDS of both rings, built once from their descriptions as the Makefile builds them."""
    build = tmp_path_factory.mktemp("rings")
    descriptions = [str(ROOT / "cells" / "primitives" / f"{name}.py") for name in RINGS]
    written = subprocess.run([sys.executable, "-m", "dendrite", "write", *descriptions, "--build", str(build)],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert written.returncode == 0, written.stderr
    for name in RINGS:
        folder = build / "magic" / name
        folder.mkdir(parents=True)
        magic.run_magic(build / "tcl" / f"{name}.tcl", folder)
    gds = {name: build / "gds" / f"{name}.gds" for name in RINGS}
    for name, path in gds.items():
        assert path.is_file(), f"Magic wrote no {path}"
    return gds


def read_case(name: str) -> dict:
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def box_of(values, dbu: float) -> db.Box:
    return db.Box(*(round(value / dbu) for value in values))


def edit(source: Path, case: dict, out: Path) -> db.DBox | None:
    """Apply the case's cuts, removals, additions and label moves to the ring, and return the box in um of what
    they changed (the moved labels' new places)."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(case["ring"])
    dbu = layout.dbu
    changed = db.Region()

    for cut in case.get("cut", []):
        index = layout.layer(*LAYERS[cut["layer"]])
        region = db.Region(cell.shapes(index))
        removed = region & db.Region(box_of(cut["box"], dbu))
        assert not removed.is_empty(), f"cut {cut} takes nothing away"
        changed += removed
        cell.shapes(index).clear()
        cell.shapes(index).insert(region - removed)

    for remove in case.get("remove", []):
        index = layout.layer(*LAYERS[remove["layer"]])
        box = box_of(remove["box"], dbu)
        gone = [shape for shape in cell.shapes(index).each()
                if box.left <= shape.bbox().center().x < box.right and box.bottom <= shape.bbox().center().y < box.top]
        if "count" in remove:
            assert len(gone) == remove["count"], f"remove {remove} finds {len(gone)} shapes"
        for shape in gone:
            changed.insert(shape.polygon)
            cell.shapes(index).erase(shape)

    added = db.Region()
    for add in case.get("add", []):
        box = box_of(add["box"], dbu)
        cell.shapes(layout.layer(*LAYERS[add["layer"]])).insert(box)
        if add["layer"] in ring_closure.LOOP_LAYERS:
            added.insert(box)

    # labels by name, or the one at a place, on any text layer
    moved = db.Region()
    for move in case.get("move", []):
        shift = db.Trans(db.Vector(round(move["by"][0] / dbu), round(move["by"][1] / dbu)))
        at = None if "at" not in move else db.Point(round(move["at"][0] / dbu), round(move["at"][1] / dbu))
        found = [shape for metal in TEXT.values() if layout.find_layer(*metal) is not None
                 for shape in cell.shapes(layout.find_layer(*metal)).each()
                 if shape.is_text() and shape.text_string == move["label"]
                 and (at is None or shape.text.position() == at)]
        assert len(found) == move.get("count", 1), f"move {move} finds {len(found)} labels"
        for shape in found:
            shape.transform(shift)
            moved.insert(db.Box(shape.text.position(), shape.text.position()).enlarged(1, 1))

    if changed.is_empty():
        changed = added
    changed += moved

    layout.write(str(out))
    return None if changed.is_empty() else changed.bbox().to_dtype(dbu)


def case_files(name: str, built_rings, tmp_path: Path) -> tuple[Path, Path, db.DBox | None]:
    """GDS and description of a case, and the box near which its failures must be placed."""
    case = read_case(name)
    gds = tmp_path / f"{case['ring']}.gds"
    description = ROOT / case.get("description", f"cells/primitives/{case['ring']}.py")
    near = None
    if case.get("gds") == "absent":
        gds = tmp_path / "absent" / f"{case['ring']}.gds"
    elif "truncate" in case:
        data = built_rings[case["ring"]].read_bytes()
        gds.write_bytes(data[:int(len(data) * case["truncate"])])
    elif "text" in case:
        gds.write_text(case["text"])
    else:
        near = edit(built_rings[case["ring"]], case, gds)
    if "near" in case:
        near = db.DBox(*case["near"])
    return gds, description, near


def parse(line: str) -> tuple[str, str, str, float, float]:
    match = FAILURE.fullmatch(line)
    assert match, f"not a failure line: {line!r}"
    cell, layer, what, x, y = match.groups()
    return cell, layer, what, float(x), float(y)


def distance(box: db.DBox, x: float, y: float) -> float:
    return max(box.left - x, x - box.right, box.bottom - y, y - box.top, 0.0)


# the real rings

@pytest.mark.parametrize("name", RINGS)
def test_built_ring_is_closed(name, built_rings):
    assert ring_closure.check(built_rings[name], ROOT / "cells" / "primitives" / f"{name}.py") == []


def largest_contact_space(cell) -> float:
    tie = ring_writer.units(cell.width)
    inner = ring_writer.grow((0, 0, ring_writer.units(cell.inner[0]), ring_writer.units(cell.inner[1])),
                             ring_writer.gap(cell))
    rects = ring_writer.contacts(ring_writer.grow(inner, tie), tie)
    first = min(rects)
    rows = [sorted(rect[0] for rect in rects if rect[1] == first[1]), sorted(rect[1] for rect in rects if rect[0] == first[0])]
    return max((later - earlier - CONT) * UNIT_UM for row in rows for earlier, later in zip(row, row[1:]))


def test_contact_space_covers_every_ring_the_writer_draws():
    # inner boxes from the least the description takes, where the sides are shortest and spaces widest
    spaces = [largest_contact_space(kind("probe", inner=(2.0 + 0.005 * step, 2.0), width=width))
              for kind in (SubstrateRing, NwellRing) for step in range(0, 400, 3) for width in (0.30, 0.36, 0.5)]
    assert max(spaces) <= ring_closure.CONT_SPACE_UM
    # and a missing contact still opens the row: its gap is at least a pitch plus a space
    assert CONT * UNIT_UM + 2 * 0.18 > 2 * ring_closure.CONT_SPACE_UM


@pytest.mark.parametrize("name", ["ring_inner_at_minimum", "ring_width_at_minimum"])
def test_smallest_rings_are_closed(name, magic_ready, tmp_path):
    description = ROOT / "tests" / "cases" / "descriptions" / f"{name}.py"
    written = subprocess.run([sys.executable, "-m", "dendrite", "write", str(description), "--build", str(tmp_path)],
                             cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert written.returncode == 0, written.stderr
    (tmp_path / "magic" / name).mkdir(parents=True)
    magic.run_magic(tmp_path / "tcl" / f"{name}.tcl", tmp_path / "magic" / name)
    assert ring_closure.check(tmp_path / "gds" / f"{name}.gds", description) == []


# cases

@pytest.mark.parametrize("name", [name for name in CASE_NAMES if "cant_run" not in read_case(name)])
def test_case(name, built_rings, tmp_path):
    case = read_case(name)
    gds, description, near = case_files(name, built_rings, tmp_path)
    failures = ring_closure.check(gds, description)

    if case.get("expect") == "closed":
        assert failures == []
        return
    parsed = [parse(failure) for failure in failures]
    assert {f"{layer}: {what}" for _, layer, what, _, _ in parsed} == set(case["fails"]), failures
    assert {cell for cell, *_ in parsed} == {case["ring"]}
    assert near is not None, f"{name} gives no place to compare with"
    for _, _, _, x, y in parsed:
        assert distance(near, x, y) <= PITCH_UM, f"{x}, {y} is not within {PITCH_UM} um of {near}"


@pytest.mark.parametrize("name", [name for name in CASE_NAMES if "cant_run" in read_case(name)])
def test_case_that_cant_run_fails(name, built_rings, tmp_path):
    case = read_case(name)
    gds, description, _ = case_files(name, built_rings, tmp_path)
    with pytest.raises(CheckError, match=re.escape(case["cant_run"])):
        ring_closure.check(gds, description)

    result = run(gds, description)
    assert result.returncode == ring_closure.CANT_RUN
    assert "can't run: " in result.stderr and case["cant_run"] in result.stderr
    assert result.stdout == ""


def sweep_cuts() -> list[tuple[str, str, str, float]]:
    sweep = tomllib.loads((CASES / "sweep" / "gaps.toml").read_text())
    return [(ring, layer, side, place) for ring in sweep["rings"] for layer in sweep["layers"]
            for side in ("north", "south", "east", "west") for place in sweep[side]]


def cut_box(inner: tuple[float, float], side: str, place: float, width: float) -> list[float]:
    """A cut from the inner box's edge to well outside the ring, across one side."""
    right, top = inner
    return {
        "north": [place, top, place + width, top + 4.0],
        "south": [place, -4.0, place + width, 0.0],
        "east": [right, place, right + 4.0, place + width],
        "west": [-4.0, place, 0.0, place + width],
    }[side]


@pytest.mark.parametrize("ring, layer, side, place", sweep_cuts(), ids=str)
def test_one_grid_cut_anywhere_opens_the_loop(ring, layer, side, place, built_rings):
    description = ROOT / "cells" / "primitives" / f"{ring}.py"
    check = ring_closure.RingCheck(ring_closure.read_layout(built_rings[ring]), ring_closure.read_ring(description))
    box = box_of(cut_box(check.ring.inner, side, place, 0.005), check.dbu)
    removed = check.shapes[layer] & db.Region(box)
    assert not removed.is_empty(), f"the cut takes no {layer} away"
    check.shapes[layer] = check.shapes[layer] - removed

    failures = check.failures()
    parsed = [parse(failure) for failure in failures]
    assert [(cell, layer_name, what) for cell, layer_name, what, _, _ in parsed] == [(ring, layer, "ring open")], failures
    near = removed.bbox().to_dtype(check.dbu)
    _, _, _, x, y = parsed[0]
    assert distance(near, x, y) <= PITCH_UM, f"{x}, {y} is not within {PITCH_UM} um of {near}"


@pytest.mark.parametrize("ring", RINGS)
@pytest.mark.parametrize("past, closed", [(0.0, True), (0.005, False)], ids=["at_the_space", "one_step_past"])
def test_contact_space_just_past_the_limit_opens_the_row(ring, past, closed, built_rings):
    description = ROOT / "cells" / "primitives" / f"{ring}.py"
    check = ring_closure.RingCheck(ring_closure.read_layout(built_rings[ring]), ring_closure.read_ring(description))
    contacts = list(check.shapes["Cont"].each())
    south = sorted((contact for contact in contacts if contact.bbox().bottom == min(c.bbox().bottom for c in contacts)),
                   key=lambda contact: contact.bbox().left)
    west, moved = south[len(south) // 2 - 1], south[len(south) // 2]

    # the middle contact of the south row slid east until its space to the west neighbour is the one wanted
    wanted = round((ring_closure.CONT_SPACE_UM + past) / check.dbu)
    shift = wanted - (moved.bbox().left - west.bbox().right)
    assert shift > 0
    check.shapes["Cont"] = (check.shapes["Cont"] - db.Region(moved)) + db.Region(moved.moved(shift, 0))
    assert check.closed("Cont") == closed


@pytest.mark.parametrize("ring", RINGS)
def test_each_missing_contact_opens_the_row(ring, built_rings):
    description = ROOT / "cells" / "primitives" / f"{ring}.py"
    check = ring_closure.RingCheck(ring_closure.read_layout(built_rings[ring]), ring_closure.read_ring(description))
    contacts = check.shapes["Cont"]
    (loop,) = ring_closure.loops(check.loop_shapes("Cont"), check.inner)
    # only the contacts of the row
    row = contacts.interacting(db.Region(loop))
    assert row.count() >= 4 * 30
    kept = []
    for contact in row.each():
        check.shapes["Cont"] = contacts - db.Region(contact)
        if check.closed("Cont"):
            kept.append(str(contact.bbox().to_dtype(check.dbu)))
    assert kept == [], "the row stays closed without the contact at " + ", ".join(kept)


def test_gap_is_placed_where_it_was_cut(built_rings, tmp_path):
    gds, description, _ = case_files("activ_gap_north", built_rings, tmp_path)
    (failure,) = ring_closure.check(gds, description)
    _, _, _, x, y = parse(failure)
    # the cut is 5 nm wide at x 6.000 um, across the north side
    assert abs(x - 6.0025) <= 0.005 and 8.0 < y < 9.5


# command line

def run(*paths) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "dendrite.checks.ring_closure", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_command_passes_both_rings_with_a_line_each(built_rings):
    pairs = [path for name in RINGS for path in (built_rings[name], ROOT / "cells" / "primitives" / f"{name}.py")]
    result = run(*pairs)
    assert result.returncode == ring_closure.PASS, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"{name}: ring closed on Activ, Cont, Metal1" for name in RINGS]


def test_command_prints_every_failure(built_rings, tmp_path):
    arguments = []
    expected = []
    for name in ("activ_gap_north", "metal1_gap_east", "cont_one_missing", "label_vss_east", "label_vss_inner",
                 "label_vdd_east_nwell"):
        folder = tmp_path / name
        folder.mkdir()
        gds, description, _ = case_files(name, built_rings, folder)
        arguments += [gds, description]
        case = read_case(name)
        expected += [(case["ring"], entry) for entry in case["fails"]]
    arguments += [built_rings["substrate_ring"], ROOT / "cells" / "primitives" / "substrate_ring.py"]
    result = run(*arguments)

    assert result.returncode == ring_closure.FAIL, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "substrate_ring: ring closed on Activ, Cont, Metal1"
    assert sorted((cell, f"{layer}: {what}") for cell, layer, what, _, _ in map(parse, lines[:-1])) == sorted(expected)


def test_command_cant_run_outranks_a_failure(built_rings, tmp_path):
    gds, description, _ = case_files("activ_gap_north", built_rings, tmp_path)
    result = run(gds, description, tmp_path / "absent.gds", description)
    assert result.returncode == ring_closure.CANT_RUN
    assert "substrate_ring: Activ: ring open at " in result.stdout
    assert "no such GDS" in result.stderr


def test_command_needs_pairs(built_rings):
    result = run(built_rings["substrate_ring"])
    assert result.returncode == 2
    assert "give a GDS and a description for every ring" in result.stderr
