import importlib.util
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from dendrite import load, magic
from dendrite.checks import LAYERS
from dendrite.checks.common_centroid import CANT_RUN, FAILED, PASSED, CantCheck, check
from dendrite.description import DUMMY, GAP

ROOT = Path(__file__).resolve().parents[1]
ARRAYS = ROOT / "tests" / "cases" / "arrays"
PRIMITIVES = ROOT / "cells" / "primitives"
REAL = ["cmim_array_2_1", "cmim_array_4_1_1_1"]
PITCH = 7.25
CASE_2_1 = ARRAYS / "cmim_case_2_1.py"

_spec = importlib.util.spec_from_file_location("draw_array", ARRAYS / "draw_array.py")
draw_array = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(draw_array)


def drawn(case: str, folder: Path) -> tuple[Path, Path]:
    """The case's GDS, drawn into folder, and the description it is checked against."""
    path = ARRAYS / f"{case}.toml"
    gds = folder / f"{case}.gds"
    draw_array.write(path, gds)
    return gds, ROOT / tomllib.loads(path.read_text())["description"]


def run(*arguments) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "dendrite.checks.common_centroid", *map(str, arguments)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


def steps(result) -> dict[str, float]:
    return {offset.terminal: round(offset.steps, 4) for offset in result.offsets}


def unit_at(result, role: str):
    (unit,) = [unit for unit in result.units if unit.role == role]
    return unit


# arrays that pass

PASSING = [
    ("good_2_1", {"A": 0.0, "B": 0.7071}),
    ("good_4_1_1_1", {"A": 0.0, "B": 1.0, "C": 1.0, "D": 1.0}),
    ("moved_inside_one_step", {"A": 0.0, "B": 0.9897, "C": 1.0, "D": 1.0}),
]


@pytest.mark.parametrize("case, offsets", PASSING, ids=[case for case, _ in PASSING])
def test_passes(case, offsets, tmp_path):
    result = check(*drawn(case, tmp_path))
    assert result.passed, result.report()
    assert steps(result) == offsets


@pytest.mark.parametrize("case", ["good_2_1", "good_4_1_1_1"])
def test_units_land_on_the_sites_of_the_map(case, tmp_path):
    gds, description = drawn(case, tmp_path)
    array = load(description)
    result = check(gds, description)
    placed = {(unit.column, unit.row): unit.role for unit in result.units}
    assert placed == {(column, row): character for column, row, character in array.sites() if character != GAP}
    assert sum(unit.role == DUMMY for unit in result.units) == len(array.units(DUMMY))


def test_moved_inside_prints_its_offset(tmp_path):
    result = check(*drawn("moved_inside_one_step", tmp_path))
    assert result.report() == ("cmim_case_4_1_1_1: pass, centroid offsets A 0.000 um (0.000 steps), "
                               "B 7.175 um (0.990 steps), C 7.250 um (1.000 steps), D 7.250 um (1.000 steps)")


# arrays that fail, with every failure in its order

FAILING = {
    "moved_past_one_step": [
        "centroid of B is 7.325 um (1.010 steps) off the array centre at (14.500, 14.500) um "
        "(dx +0.000, dy +7.325 um)",
    ],
    "worst_b_first": [
        "centroid of B is 7.450 um (1.028 steps) off the array centre at (14.500, 14.500) um "
        "(dx +0.000, dy +7.450 um)",
        "centroid of C is 7.350 um (1.014 steps) off the array centre at (14.500, 14.500) um "
        "(dx -7.350, dy +0.000 um)",
    ],
    "worst_c_first": [
        "centroid of C is 7.450 um (1.028 steps) off the array centre at (14.500, 14.500) um "
        "(dx -7.450, dy +0.000 um)",
        "centroid of B is 7.350 um (1.014 steps) off the array centre at (14.500, 14.500) um "
        "(dx +0.000, dy +7.350 um)",
    ],
    "missing_dummy": [
        "edge site column 3, row 2 at (21.750, 14.500) um holds no unit",
    ],
    "missing_corner_dummy": [
        "edge site column 0, row 0 at (0.000, 0.000) um holds no unit",
    ],
    "edge_unit_of_b": [
        "centroid of B is 11.463 um (1.581 steps) off the array centre at (10.875, 10.875) um "
        "(dx +10.875, dy +3.625 um)",
        "unit at (14.500, 14.500) um (column 2, row 2) is a dummy, the placement puts B there",
        "edge site column 3, row 2 at (21.750, 14.500) um holds a unit of B, not a dummy",
    ],
    "edge_unit_half_tied": [
        "unit at (0.000, 14.500) um (column 0, row 2): top plate TOP, bottom plate VSS, "
        "neither a terminal's unit nor a dummy",
        "edge site column 0, row 2 at (0.000, 14.500) um holds a unit with its top plate on TOP and its "
        "bottom plate on VSS, not a dummy",
    ],
    "dummy_on_a_terminal": [
        "unit at (0.000, 14.500) um (column 0, row 2): top plate VSS, bottom plate A, "
        "neither a terminal's unit nor a dummy",
        "edge site column 0, row 2 at (0.000, 14.500) um holds a unit with its top plate on VSS and its "
        "bottom plate on A, not a dummy",
    ],
    "stray_mim": [
        "unit at (18.450, 14.500) um (column 3, row 2): top plate unlabelled, bottom plate VSS, "
        "neither a terminal's unit nor a dummy",
        "unit at (18.450, 14.500) um (column 3, row 2) is 3.300 um from its site on the 7.25 um grid",
        "edge site column 3, row 2 at (21.750, 14.500) um holds 2 units",
    ],
    "swapped_c_d": [
        "unit at (7.250, 14.500) um (column 1, row 2) is D, the placement puts C there",
        "unit at (21.750, 14.500) um (column 3, row 2) is C, the placement puts D there",
    ],
    "wrong_count": [
        "A has 5 units, the description 4",
        "unit at (14.500, 7.250) um (column 2, row 1) stands where the placement leaves a gap",
    ],
    "floating_bottom_plate": [
        "A has 3 units, the description 4",
        "unit at (7.250, 21.750) um (column 1, row 3): top plate TOP, bottom plate unlabelled, "
        "neither a terminal's unit nor a dummy",
    ],
    "plates_shorted": [
        "A has 1 unit, the description 2",
        "unit at (7.250, 14.500) um (column 1, row 2): top plate A, bottom plate A, "
        "neither a terminal's unit nor a dummy",
    ],
}


@pytest.mark.parametrize("case", FAILING)
def test_fails(case, tmp_path):
    result = check(*drawn(case, tmp_path))
    assert not result.passed
    assert result.failures == FAILING[case]
    assert result.report().splitlines()[0] == f"{result.name}: FAIL"


@pytest.mark.parametrize("case, worst", [("worst_b_first", "B"), ("worst_c_first", "C")])
def test_worst_centroid_is_named_first(case, worst, tmp_path):
    result = check(*drawn(case, tmp_path))
    assert result.failures[0].startswith(f"centroid of {worst} ")


def test_mim_across_two_plates_fails(tmp_path):
    # the strip joins both top plates, so TOP and VSS are one net and every unit fails
    result = check(*drawn("mim_bridge", tmp_path))
    assert not result.passed
    assert "unit at (3.625, 14.500) um (column 0, row 2): top plate TOP+VSS, bottom plate TOP+VSS and A, " \
        "neither a terminal's unit nor a dummy" in result.failures
    assert "unit at (3.625, 14.500) um (column 0, row 2) is 3.625 um from its site on the 7.25 um grid" \
        in result.failures
    assert "A has 0 units, the description 2" in result.failures


@pytest.mark.parametrize("shift, off", [(1.81, False), (1.815, True)], ids=["inside", "past"])
def test_off_site_limit_is_a_quarter_of_the_pitch(shift, off, tmp_path):
    # a quarter of 7.25 um is 1.8125 um, which falls between the two shifts on the 5 nm grid
    gds, description = drawn("good_2_1", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("cmim_case_2_1")
    shapes = cell.shapes(layout.layer(*LAYERS["MIM"]))
    (shape,) = shapes.each_touching(db.DBox(PITCH - 0.1, 2 * PITCH - 0.1, PITCH + 0.1, 2 * PITCH + 0.1))
    shape.transform(db.DTrans(db.DVector(0, -shift)))
    layout.write(str(gds))
    result = check(gds, description)
    message = f"unit at (7.250, {2 * PITCH - shift:.3f}) um (column 1, row 2) is {shift:.3f} um from its site"
    assert any(failure.startswith(message) for failure in result.failures) == off, result.failures


def test_unit_moved_off_its_site_fails(tmp_path):
    # the A unit at column 1, row 2 moved 2 um south, past a quarter of the pitch
    gds, description = drawn("good_2_1", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("cmim_case_2_1")
    shapes = cell.shapes(layout.layer(*LAYERS["MIM"]))
    (shape,) = shapes.each_touching(db.DBox(PITCH - 0.1, 2 * PITCH - 0.1, PITCH + 0.1, 2 * PITCH + 0.1))
    shape.transform(db.DTrans(db.DVector(0, -2.0)))
    layout.write(str(gds))
    result = check(gds, description)
    assert "unit at (7.250, 12.500) um (column 1, row 2) is 2.000 um from its site on the 7.25 um grid" \
        in result.failures


# inputs the check can't run on

def garbled(folder: Path) -> Path:
    path = folder / "garbled.gds"
    path.write_text("cmim_case_2_1 is not a GDS stream\n")
    return path


def truncated(folder: Path) -> Path:
    gds, _ = drawn("good_2_1", folder)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    return gds


CANT = [
    ("missing_gds", lambda folder: (folder / "nothing.gds", CASE_2_1), "no such GDS"),
    ("missing_description", lambda folder: (drawn("good_2_1", folder)[0], ARRAYS / "cmim_case_3_1.py"),
     "no such description"),
    ("garbled_gds", lambda folder: (garbled(folder), CASE_2_1), "garbled GDS"),
    ("truncated_gds", lambda folder: (truncated(folder), CASE_2_1), "garbled GDS"),
    ("no_such_cell", lambda folder: drawn("no_such_cell", folder), "no cell cmim_case_2_1"),
    ("no_mim", lambda folder: drawn("no_mim", folder), "has no MIM (36/0) shapes"),
    ("label_names_no_port", lambda folder: drawn("label_names_no_port", folder),
     "label 'Z' on Metal3 at (-4.625, -2.000) um names no port of cmim_case_2_1 (TOP A B VSS)"),
    ("not_an_array", lambda folder: (drawn("good_2_1", folder)[0],
                                     ROOT / "tests" / "cases" / "descriptions" / "inverter_example.py"),
     "is not a CmimArray description (inverter_example is of class Inverter)"),
    ("refused_description", lambda folder: (drawn("good_2_1", folder)[0],
                                            ROOT / "tests" / "cases" / "descriptions" / "kit_nokit.py"),
     "kit: 'nokit'"),
]


@pytest.mark.parametrize("name, inputs, message", CANT, ids=[name for name, _, _ in CANT])
def test_cant_run(name, inputs, message, tmp_path):
    with pytest.raises(CantCheck) as caught:
        check(*inputs(tmp_path))
    assert message in str(caught.value)


@pytest.mark.parametrize("name, inputs, message", CANT, ids=[name for name, _, _ in CANT])
def test_command_cant_run(name, inputs, message, tmp_path):
    gds, description = inputs(tmp_path)
    done = run(gds, description)
    assert done.returncode == CANT_RUN
    assert done.stdout == ""
    assert f"can't check {gds}: " in done.stderr
    assert message in done.stderr


# command line

def test_command_passes_every_array(tmp_path):
    done = run(*drawn("good_2_1", tmp_path), *drawn("good_4_1_1_1", tmp_path))
    assert done.returncode == PASSED, done.stdout + done.stderr
    assert done.stdout.splitlines() == [
        "cmim_case_2_1: pass, centroid offsets A 0.000 um (0.000 steps), B 5.127 um (0.707 steps)",
        "cmim_case_4_1_1_1: pass, centroid offsets A 0.000 um (0.000 steps), B 7.250 um (1.000 steps), "
        "C 7.250 um (1.000 steps), D 7.250 um (1.000 steps)",
    ]
    assert done.stderr == ""


def test_command_fails_when_one_array_fails(tmp_path):
    done = run(*drawn("good_2_1", tmp_path), *drawn("worst_c_first", tmp_path))
    assert done.returncode == FAILED
    lines = done.stdout.splitlines()
    assert lines[0].startswith("cmim_case_2_1: pass, ")
    assert lines[1:] == ["cmim_case_4_1_1_1: FAIL"] + [f"  {failure}" for failure in FAILING["worst_c_first"]]


def test_command_cant_run_outranks_a_failure(tmp_path):
    done = run(*drawn("missing_dummy", tmp_path), tmp_path / "nothing.gds", CASE_2_1,
               *drawn("good_4_1_1_1", tmp_path))
    assert done.returncode == CANT_RUN
    assert done.stdout.splitlines()[0] == "cmim_case_2_1: FAIL"
    assert done.stdout.splitlines()[-1].startswith("cmim_case_4_1_1_1: pass, ")
    assert "no such GDS" in done.stderr


@pytest.mark.parametrize("arguments", [[], ["only.gds"], ["a.gds", "a.py", "b.gds"]], ids=["none", "one", "three"])
def test_command_needs_pairs(arguments):
    done = run(*arguments)
    assert done.returncode == CANT_RUN
    assert done.stdout == ""
    assert "usage:" in done.stderr


def test_exit_codes():
    assert (PASSED, FAILED, CANT_RUN) == (0, 1, 2)


# the arrays drawn by dendrite.layout.cmim_array

@pytest.fixture(scope="session")
def real_arrays(magic_ready, tmp_path_factory):
    """Both arrays built from their descriptions, as the Makefile builds a cell."""
    build = tmp_path_factory.mktemp("arrays")
    descriptions = [PRIMITIVES / f"{name}.py" for name in REAL]
    command = [sys.executable, "-m", "dendrite", "write", *map(str, descriptions), "--build", str(build)]
    written = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    if written.returncode != 0:
        pytest.fail(f"dendrite write failed: {written.stderr}")
    rcfile = os.path.expandvars(magic.MAGICRC)
    for name in REAL:
        folder = build / "magic" / name
        folder.mkdir(parents=True)
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"../../tcl/{name}.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
        (folder / "magic.out").write_text(done.stdout + done.stderr)
        if magic.DONE not in done.stdout or not (build / "gds" / f"{name}.gds").is_file():
            pytest.fail(f"magic did not finish {name}: {(done.stdout + done.stderr)[-2000:]}")
    return {name: (build / "gds" / f"{name}.gds", PRIMITIVES / f"{name}.py") for name in REAL}


def edited(source: Path, target: Path, name: str, edit) -> Path:
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(name)
    cell.flatten(True)
    edit(cell.shapes(layout.layer(*LAYERS["MIM"])))
    layout.write(str(target))
    return target


def mim_of(shapes, unit) -> list:
    # the box reaches 3.625 um from the unit's centre, and a neighbour's MIM starts 4.35 um away
    x, y = float(unit.x), float(unit.y)
    return list(shapes.each_touching(db.DBox(x - PITCH / 2, y - PITCH / 2, x + PITCH / 2, y + PITCH / 2)))


@pytest.mark.parametrize("name", REAL)
def test_real_array_passes(name, real_arrays):
    result = check(*real_arrays[name])
    assert result.passed, result.report()
    array = load(real_arrays[name][1])
    assert {terminal: len([unit for unit in result.units if unit.role == terminal])
            for terminal, _ in array.terminals} == dict(array.terminals)


@pytest.mark.parametrize("name", REAL)
def test_real_array_follows_its_map(name, real_arrays):
    result = check(*real_arrays[name])
    array = load(real_arrays[name][1])
    placed = {(unit.column, unit.row): unit.role for unit in result.units}
    assert placed == {(column, row): character for column, row, character in array.sites() if character != GAP}


def test_real_arrays_through_the_command(real_arrays):
    done = run(*real_arrays["cmim_array_2_1"], *real_arrays["cmim_array_4_1_1_1"])
    assert done.returncode == PASSED, done.stdout + done.stderr
    assert [line.split(":")[0] for line in done.stdout.splitlines()] == REAL


@pytest.mark.parametrize("name", REAL)
def test_real_array_without_a_dummy_fails(name, real_arrays, tmp_path):
    gds, description = real_arrays[name]
    before = check(gds, description)
    (dummy,) = [unit for unit in before.units if (unit.column, unit.row) == (0, 1)]
    assert dummy.role == DUMMY

    def remove(shapes):
        for shape in mim_of(shapes, dummy):
            shapes.erase(shape)

    result = check(edited(gds, tmp_path / f"{name}.gds", name, remove), description)
    assert result.failures == [f"edge site column 0, row 1 at ({float(dummy.x):.3f}, {float(dummy.y):.3f}) um "
                               "holds no unit"]


@pytest.mark.parametrize("shift, passes", [(0.075, False), (-0.075, True)], ids=["past", "inside"])
def test_real_array_with_a_moved_unit(shift, passes, real_arrays, tmp_path):
    # B of 4:1:1:1 is exactly one step north of the centre, so 75 nm either way decides it
    name = "cmim_array_4_1_1_1"
    gds, description = real_arrays[name]
    before = check(gds, description)
    unit = unit_at(before, "B")
    assert steps(before)["B"] == 1.0
    assert float(unit.y - before.centre[1]) == pytest.approx(PITCH)

    def move(shapes):
        for shape in mim_of(shapes, unit):
            shape.transform(db.DTrans(db.DVector(0, shift)))

    result = check(edited(gds, tmp_path / f"{name}.gds", name, move), description)
    assert result.passed == passes, result.report()
    assert steps(result)["B"] == round((PITCH + shift) / PITCH, 4)
    if not passes:
        assert result.failures[0].startswith("centroid of B is 7.325 um (1.010 steps) off the array centre")
