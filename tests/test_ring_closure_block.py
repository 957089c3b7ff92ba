import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dendrite import load_all, magic
from dendrite.checks import ring_closure
from dendrite.checks.ring_closure import CheckError
from dendrite.layout import block as block_layout
from dendrite.layout import drawing_for
from dendrite.layout.drawing import UNIT_UM

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"
BLOCK = CASES / "ring_stage.py"
LEAVES = [ROOT / "cells" / "primitives" / "inverter_comparator.py", ROOT / "cells" / "primitives" / "cmim_array_2_1.py",
          CASES / "stage_ring.py"]
CASE_NAMES = sorted(path.stem for path in CASES.glob("*.toml"))

# a printed place must lie within one contact pitch of the edit
PITCH_UM = 0.35

PLACED = re.compile(r"(.+) at (-?\d+\.\d{3}), (-?\d+\.\d{3})")

spec = importlib.util.spec_from_file_location("edit_block", CASES / "edit_block.py")
edit_block = importlib.util.module_from_spec(spec)
spec.loader.exec_module(edit_block)


@pytest.fixture(scope="session")
def built_block(magic_ready, tmp_path_factory):
    """GDS of ring_stage and its leaves, built as the Makefile builds them, and the build folder."""
    build = tmp_path_factory.mktemp("block")
    written = subprocess.run([sys.executable, "-m", "dendrite", "write", *map(str, LEAVES), str(BLOCK),
                              "--build", str(build)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert written.returncode == 0, written.stderr
    # leaves first, since the block's script reads their GDS
    for path in [*LEAVES, BLOCK]:
        folder = build / "magic" / path.stem
        folder.mkdir(parents=True)
        magic.run_magic(build / "tcl" / f"{path.stem}.tcl", folder)
    gds = {path.stem: build / "gds" / f"{path.stem}.gds" for path in [*LEAVES, BLOCK]}
    for path in gds.values():
        assert path.is_file(), f"Magic wrote no {path}"
    return gds, build


def read_case(name: str) -> dict:
    return tomllib.loads((CASES / f"{name}.toml").read_text())


def case_files(name: str, built_block, tmp_path: Path) -> tuple[Path, Path, db.DBox | None]:
    """GDS and description of a case, and the box near which its failures must be placed."""
    case = read_case(name)
    gds_of, _ = built_block
    gds = tmp_path / "ring_stage.gds"
    description = ROOT / case.get("description", "tests/cases/blocks/ring_stage.py")
    near = None
    if case.get("gds") == "absent":
        gds = tmp_path / "absent" / "ring_stage.gds"
    elif "gds" in case:
        gds = gds_of[case["gds"]]
    elif "text" in case:
        gds.write_text(case["text"])
    else:
        near = edit_block.edit(gds_of["ring_stage"], case, gds)
    if "near" in case:
        near = db.DBox(*case["near"])
    return gds, description, near


def parse(line: str) -> tuple[str, tuple[float, float] | None]:
    """A failure without its block's name, and its place when it has one."""
    assert line.startswith("ring_stage: "), f"not a failure of ring_stage: {line!r}"
    line = line.removeprefix("ring_stage: ")
    match = PLACED.fullmatch(line)
    if match is None:
        return line, None
    return match.group(1), (float(match.group(2)), float(match.group(3)))


def distance(box: db.DBox, x: float, y: float) -> float:
    return max(box.left - x, x - box.right, box.bottom - y, y - box.top, 0.0)


def run(*paths) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "dendrite.checks.ring_closure", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# cases

@pytest.mark.parametrize("name", [name for name in CASE_NAMES if "cant_run" not in read_case(name)])
def test_case(name, built_block, tmp_path):
    case = read_case(name)
    gds, description, near = case_files(name, built_block, tmp_path)
    failures = ring_closure.check(gds, description)

    if case.get("expect") == "pass":
        assert failures == []
        return
    parsed = [parse(failure) for failure in failures]
    assert sorted(what for what, _ in parsed) == sorted(case["fails"]), failures
    for _, place in parsed:
        if place is None:
            continue
        assert near is not None, f"{name} gives no place to compare with"
        assert distance(near, *place) <= PITCH_UM, f"{place} is not within {PITCH_UM} um of {near}"


@pytest.mark.parametrize("name", [name for name in CASE_NAMES if "cant_run" in read_case(name)])
def test_case_that_cant_run_fails(name, built_block, tmp_path):
    case = read_case(name)
    gds, description, _ = case_files(name, built_block, tmp_path)
    with pytest.raises(CheckError, match=re.escape(case["cant_run"])):
        ring_closure.check(gds, description)

    result = run(gds, description)
    assert result.returncode == ring_closure.CANT_RUN
    assert "can't run: " in result.stderr and case["cant_run"] in result.stderr
    assert result.stdout == ""


def test_gap_is_placed_where_it_was_cut(built_block, tmp_path):
    gds, description, _ = case_files("loop_gap_north", built_block, tmp_path)
    for failure in ring_closure.check(gds, description):
        _, (x, y) = parse(failure)
        # the cut is 5 nm wide at x 4.000 um, across the north side from y 6.44 to 6.80 um
        assert abs(x - 4.0025) <= 0.005 and 6.44 <= y <= 6.80


# the placement that the check matches against

def test_clean_block_is_placed_as_the_description_places_it(built_block):
    gds_of, build = built_block
    cells = load_all([*LEAVES, BLOCK])
    block = cells[-1]
    devices = [mos for cell in cells[:-1] for mos in cell.devices().values()]
    # the write above left the generator's shapes in the build, so no Magic run is needed here
    shapes = magic.device_shapes(devices, build / "devices")
    drawings = {cell.name: drawing_for(cell, shapes) for cell in cells[:-1]}
    layout = ring_closure.read_layout(gds_of["ring_stage"])
    check = ring_closure.BlockCheck(layout, block, gds_of["ring_stage"])

    # the drawn box that stands in for each leaf's drawing is the writer's extent
    for name, drawing in drawings.items():
        extent = ring_closure.DrawnExtent(ring_closure.drawn_box(layout, layout.cell(name)), layout.dbu).extent()
        assert extent == drawing.extent(), name

    # and every instance sits at the origin that place() gives with the writer's drawings
    for name, placed in block_layout.place(block, drawings).items():
        _, trans = check.placed[name]
        assert (trans.disp.x, trans.disp.y) == (round(placed.x * UNIT_UM / layout.dbu),
                                                round(placed.y * UNIT_UM / layout.dbu)), name


# command line

def test_command_passes_the_block_and_its_ring(built_block):
    gds_of, _ = built_block
    result = run(gds_of["ring_stage"], BLOCK, gds_of["stage_ring"], CASES / "stage_ring.py")
    assert result.returncode == ring_closure.PASS, result.stdout + result.stderr
    assert result.stdout.splitlines() == [
        "ring_stage: guard: ring closed on Activ, Cont, Metal1, on VSS, holding first",
        "stage_ring: ring closed on Activ, Cont, Metal1",
    ]


def test_command_prints_every_failure(built_block, tmp_path):
    arguments = []
    expected = []
    for name in ("loop_cut_east", "first_outside_east", "loop_off_vss"):
        folder = tmp_path / name
        folder.mkdir()
        gds, description, _ = case_files(name, built_block, folder)
        arguments += [gds, description]
        expected += read_case(name)["fails"]
    result = run(*arguments)

    assert result.returncode == ring_closure.FAIL, result.stdout + result.stderr
    assert sorted(parse(line)[0] for line in result.stdout.splitlines()) == sorted(expected)
    assert result.stderr == ""


def test_command_cant_run_outranks_a_failure(built_block, tmp_path):
    gds, description, _ = case_files("loop_gap_north", built_block, tmp_path)
    result = run(gds, description, tmp_path / "absent.gds", description)
    assert result.returncode == ring_closure.CANT_RUN
    assert "ring_stage: guard: Metal1: ring open at " in result.stdout
    assert "no such GDS" in result.stderr
