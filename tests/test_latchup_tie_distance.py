import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

import rule_cases
from dendrite.checks import CheckError
from dendrite.checks import latchup_tie_distance as latchup

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "latchup"
CASE_NAMES = sorted(path.stem for path in CASES.glob("*.toml"))
SHAPE_CASES = [name for name in CASE_NAMES if "cant_run" not in rule_cases.read_case(CASES / f"{name}.toml")]
CANT_RUN_CASES = [name for name in CASE_NAMES if name not in SHAPE_CASES]

# figures to 5 nm, places to 10 nm, since a place is the middle of the last uncovered sliver
FIGURE_UM = 0.005
PLACE_UM = 0.01
DECK_PITCH_UM = 250.0

NUMBER = r"(-?\d+\.\d{3})"
VIOLATION = re.compile(rf"(\w+): LU\.b: N\+ Activ {NUMBER} um from the nearest pSD-PWell tie at {NUMBER}, {NUMBER} "
                       r"\(limit 20\.000 um\)")
NO_TIE = re.compile(rf"(\w+): LU\.b: N\+ Activ at {NUMBER}, {NUMBER} with no pSD-PWell tie in the cell")
WORST = re.compile(rf"(\w+): LU\.b: worst {NUMBER} um at {NUMBER}, {NUMBER}")
MET = re.compile(rf"(\w+): LU\.b: met, N\+ Activ at most {NUMBER} um from a pSD-PWell tie")


def read_case(name: str) -> dict:
    return rule_cases.read_case(CASES / f"{name}.toml")


def case_input(name: str, folder: Path) -> Path:
    case = read_case(name)
    path = rule_cases.write_input(case, folder / f"{name}.gds")
    if "truncate" in case:
        data = path.read_bytes()
        path.write_bytes(data[:int(len(data) * case["truncate"])])
    return path


def run(*paths) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "dendrite.checks.latchup_tie_distance", *map(str, paths)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def close(place, expected, tolerance=PLACE_UM) -> bool:
    return math.dist(place, expected) <= tolerance


def test_case_files_are_the_scripts(monkeypatch):
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    script = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, "write_cases", script)
    spec.loader.exec_module(script)
    assert sorted(script.CASES) == CASE_NAMES
    for name, case in script.CASES.items():
        assert (CASES / f"{name}.toml").read_text() == script.toml(case), f"{name} differs from what write_cases.py writes"


# cases through the module

@pytest.mark.parametrize("name", SHAPE_CASES)
def test_case(name, tmp_path):
    case = read_case(name)
    result = latchup.check(case_input(name, tmp_path))
    assert result.cell == rule_cases.CELL

    if case["expect"] == "met":
        assert result.met and result.violations == [] and result.worst is None
        if "farthest_um" in case:
            assert result.has_nplus
            assert result.farthest_um == pytest.approx(case["farthest_um"], abs=FIGURE_UM)
        else:
            assert not result.has_nplus and result.farthest_um is None
        return

    assert not result.met
    assert len(result.violations) == len(case["places"]), result.lines()
    for violation, place in zip(result.violations, case["places"]):
        assert close(violation.place, place), f"{violation.place} is not at {place}"
    if case.get("no_tie"):
        assert [violation.distance_um for violation in result.violations] == [None] * len(case["places"])
        assert result.farthest_um is None
        return
    distances = [violation.distance_um for violation in result.violations]
    assert distances == pytest.approx(case["distances_um"], abs=FIGURE_UM)
    assert result.worst.distance_um == pytest.approx(case["worst_um"], abs=FIGURE_UM)
    assert result.farthest_um == result.worst.distance_um


@pytest.mark.parametrize("name", ["worst_larger_first", "worst_smaller_first"])
def test_worst_is_the_larger_in_either_order(name, tmp_path):
    result = latchup.check(case_input(name, tmp_path))
    first, second = result.violations
    assert first.place[0] < second.place[0]
    larger = first if name == "worst_larger_first" else second
    assert result.worst == larger
    assert larger.distance_um == pytest.approx(25.0, abs=FIGURE_UM)
    assert min(first.distance_um, second.distance_um) == pytest.approx(22.0, abs=FIGURE_UM)


@pytest.mark.parametrize("name, offset", [("diagonal_just_inside", 14.140), ("diagonal_just_past", 14.145)])
def test_diagonal_figure_by_hand(name, offset, tmp_path):
    # the island's far corner sits offset um east and north of the tie's corner at 2, 2
    case = read_case(name)
    far_corner = case["shape"][-1]["box"][2:]
    assert far_corner == pytest.approx([2.0 + offset, 2.0 + offset])
    by_hand = math.sqrt(offset ** 2 + offset ** 2)

    result = latchup.check(case_input(name, tmp_path))
    figure = result.farthest_um
    assert abs(figure - by_hand) <= 0.002, f"{figure} against {by_hand:.4f} by hand"
    assert result.met == (by_hand <= latchup.LIMIT_UM)


def test_circle_lies_inside_and_close_to_the_true_circle():
    radius = round(latchup.LIMIT_UM / latchup.FINE_UM)
    points = np.array([(point.x, point.y) for point in latchup.circle(radius).each_point_hull()], dtype=float)
    assert len(points) == latchup.CIRCLE_VERTICES
    assert (np.hypot(points[:, 0], points[:, 1]) <= radius).all()
    # each edge's nearest approach to the centre, which must stay within 0.32 nm of the radius
    following = np.roll(points, -1, axis=0)
    cross = points[:, 0] * following[:, 1] - points[:, 1] * following[:, 0]
    reach = np.abs(cross) / np.hypot(*(following - points).T)
    assert (radius - reach.min()) * latchup.FINE_UM < 0.00032


def test_deck_octagon_reach():
    # the deck's LU.b growth: 40 sizings of 0.5 um with an octagon limit (mode 1), here on a 2 um tie on the 1 nm grid
    grown = db.Region(db.Box(0, 0, 2000, 2000))
    for _ in range(40):
        grown = grown.sized(500, 1)
    (octagon,) = grown.each()
    corner = [(point.x - 2000, point.y - 2000) for point in octagon.each_point_hull() if point.x > 2000 and point.y > 2000]
    assert len(corner) == 2

    # vertices beyond the tie's north-east corner, and the 45 degree edge between them
    (x1, y1), (x2, y2) = sorted(corner)
    vertex = max(math.hypot(x, y) for x, y in corner) / 1000
    edge = abs(x1 * y2 - x2 * y1) / math.hypot(x2 - x1, y2 - y1) / 1000
    assert vertex == pytest.approx(21.661, abs=0.0005)
    assert edge == pytest.approx(20.025, abs=0.0005)
    assert math.degrees(math.atan2(min(x1, y1), max(x1, y1))) == pytest.approx(22.5, abs=0.5)

    # the octagon_corner island's far corner lies inside the growth, so the deck passes it
    case = read_case("octagon_corner")
    left, bottom, right, top = case["shape"][-1]["box"]
    assert grown.interacting(db.Region(db.Box(round(right * 1000) - 1, round(top * 1000) - 1,
                                              round(right * 1000), round(top * 1000)))).count() == 1
    assert math.hypot(right - 2.0, top - 2.0) == pytest.approx(case["worst_um"], abs=0.0005)


def test_grown_ring_keeps_its_hole():
    # a 60 um ring, 2 um wide, on the 1 nm grid: its 56 um hole shrinks to 16 um at 20 um and closes at 28 um
    ring = db.Region(db.Box(0, 0, 60000, 60000)) - db.Region(db.Box(2000, 2000, 58000, 58000))
    (grown,) = latchup.grown(ring, 20000).merged().each()
    assert grown.holes() == 1
    hole = db.Polygon(list(grown.each_point_hole(0)))
    assert hole.bbox() == db.Box(22000, 22000, 38000, 38000)
    assert hole.area() == 16000 * 16000
    assert latchup.grown(ring, 28000).merged().count() == 1
    assert [polygon.holes() for polygon in latchup.grown(ring, 28000).merged().each()] == [0]


@pytest.mark.parametrize("name", CANT_RUN_CASES)
def test_case_that_cant_run_fails(name, tmp_path):
    case = read_case(name)
    path = case_input(name, tmp_path)
    with pytest.raises(CheckError, match=re.escape(case["cant_run"])):
        latchup.check(path)

    result = run(path)
    assert result.returncode == latchup.CANT_RUN
    assert result.stderr.startswith("latchup_tie_distance: can't run: ") and case["cant_run"] in result.stderr
    assert result.stdout == ""


def test_two_top_cells_cant_run(tmp_path):
    layout = db.Layout()
    layout.dbu = rule_cases.DBU
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 300, 300))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(CheckError, match="one top cell"):
        latchup.check(path)
    assert run(path).returncode == latchup.CANT_RUN


# cases through the command line

@pytest.mark.parametrize("name", SHAPE_CASES)
def test_command(name, tmp_path):
    case = read_case(name)
    result = run(case_input(name, tmp_path))
    lines = result.stdout.splitlines()
    assert result.stderr == ""

    if case["expect"] == "met":
        assert result.returncode == latchup.PASS
        if "farthest_um" not in case:
            assert lines == ["case: LU.b: met, no N+ Activ outside an n-well"]
            return
        (line,) = lines
        match = MET.fullmatch(line)
        assert match, line
        assert match[1] == rule_cases.CELL
        assert float(match[2]) == pytest.approx(case["farthest_um"], abs=FIGURE_UM)
        return

    assert result.returncode == latchup.FAIL
    *found, worst = lines
    assert len(found) == len(case["places"]), lines
    if case.get("no_tie"):
        assert worst == "case: LU.b: worst: no pSD-PWell tie in the cell"
        for line, place in zip(found, case["places"]):
            match = NO_TIE.fullmatch(line)
            assert match and match[1] == rule_cases.CELL, line
            assert close((float(match[2]), float(match[3])), place)
        return

    parsed = []
    for line, place, distance in zip(found, case["places"], case["distances_um"]):
        match = VIOLATION.fullmatch(line)
        assert match and match[1] == rule_cases.CELL, line
        figure, x, y = float(match[2]), float(match[3]), float(match[4])
        assert figure == pytest.approx(distance, abs=FIGURE_UM)
        assert close((x, y), place), f"{x}, {y} is not at {place}"
        parsed.append((figure, x, y))
    assert [(x, y) for _, x, y in parsed] == sorted((x, y) for _, x, y in parsed)

    match = WORST.fullmatch(worst)
    assert match and match[1] == rule_cases.CELL, worst
    figure, x, y = float(match[2]), float(match[3]), float(match[4])
    assert figure == pytest.approx(case["worst_um"], abs=FIGURE_UM)
    assert (figure, x, y) == max(parsed, key=lambda entry: entry[0])


def test_command_goes_on_after_a_file_it_cant_read(tmp_path):
    files = [case_input(name, tmp_path) for name in ("axial_just_inside", "missing_gds", "axial_wholly_beyond")]
    result = run(*files)
    assert result.returncode == latchup.CANT_RUN
    assert "no such GDS" in result.stderr
    lines = result.stdout.splitlines()
    assert MET.fullmatch(lines[0])
    assert VIOLATION.fullmatch(lines[1]) and WORST.fullmatch(lines[2])


def test_command_fails_when_one_cell_fails(tmp_path):
    files = [case_input(name, tmp_path) for name in ("axial_wholly_within", "ring_past", "nwell_far_from_tie")]
    result = run(*files)
    assert result.returncode == latchup.FAIL
    assert len(result.stdout.splitlines()) == 4


def test_command_passes_cells_that_meet_the_rule(tmp_path):
    files = [case_input(name, tmp_path) for name in ("axial_just_inside", "ring_inside", "nwell_far_from_tie")]
    result = run(*files)
    assert result.returncode == latchup.PASS, result.stdout + result.stderr
    assert len(result.stdout.splitlines()) == 3


# against the kit's deck

@pytest.fixture(scope="session")
def deck_verdicts(tmp_path_factory):
    """The deck's LU.b verdict on every shape case, from one run over all of them side by side."""
    folder = tmp_path_factory.mktemp("latchup_deck")
    cases = {name: read_case(name) for name in SHAPE_CASES}
    gds = folder / "cases.gds"
    areas = rule_cases.draw_together(cases, gds, DECK_PITCH_UM)
    markers = rule_cases.run_kit_deck(gds, ["latchup"], folder / "deck")
    return {name: "violated" if rule_cases.rules_in(markers, area, {"LU.b"}) else "met" for name, area in areas.items()}


@pytest.mark.parametrize("name", SHAPE_CASES)
def test_deck_verdict(name, deck_verdicts):
    case = read_case(name)
    assert deck_verdicts[name] == case["deck"]
    if "deck_differs" in case:
        assert (case["expect"], case["deck"]) == ("violated", "met")
    else:
        assert deck_verdicts[name] == case["expect"]
