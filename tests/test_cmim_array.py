"""The cap_cmim unit arrays: descriptions, netlists, the strap plan and the ratio bench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from dendrite import DescriptionError, load, load_all, netlist
from dendrite.analysis import unit_capacitance_by_hand
from dendrite.description import DUMMY, GAP
from dendrite.layout import cmim_array
from test_benches import BENCHES, FIGURE, BenchFailed, built, ngspice, stand_in

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = ROOT / "tests" / "cases" / "descriptions"
ARRAYS = {name: load(ROOT / "cells" / "primitives" / f"{name}.py") for name in ("cmim_array_2_1", "cmim_array_4_1_1_1")}

REFUSED = [
    ("cmim_no_terminals", "terminals"),
    ("cmim_terminal_lower_case", "terminals"),
    ("cmim_terminal_named_top", "terminals"),
    ("cmim_count_differs", "placement"),
    ("cmim_edge_not_dummy", "placement"),
    ("cmim_no_gap", "placement"),
    ("cmim_unknown_site", "placement"),
    ("cmim_ragged_rows", "placement"),
    ("cmim_pitch_under_plates", "pitch"),
    ("cmim_unit_under_minimum", "unit"),
    ("cmim_unit_over_generator", "unit"),
    ("cmim_unit_off_device_grid", "unit"),
    ("cmim_kit_nokit", "kit"),
]
ACCEPTED = [("cmim_pitch_at_plates", "pitch", 7.25), ("cmim_unit_at_minimum", "unit", 1.14)]


# descriptions

@pytest.mark.parametrize("case, field", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused(case, field):
    with pytest.raises(DescriptionError) as caught:
        load(DESCRIPTIONS / f"{case}.py")
    assert caught.value.field == field


@pytest.mark.parametrize("case, field, value", ACCEPTED, ids=[case for case, *_ in ACCEPTED])
def test_just_inside_limits_loads(case, field, value):
    assert getattr(load(DESCRIPTIONS / f"{case}.py"), field) == pytest.approx(value)


def test_ports_follow_the_terminals():
    assert ARRAYS["cmim_array_2_1"].ports == ("TOP", "A", "B", "VSS")
    assert ARRAYS["cmim_array_4_1_1_1"].ports == ("TOP", "A", "B", "C", "D", "VSS")


def test_every_array_is_named_for_the_make_check_filter():
    # make check picks arrays and rings by name, so a description named otherwise would go unchecked
    for cell in load_all(sorted((ROOT / "cells").glob("*/*.py"))):
        assert (cell.family == "cmim_array") == cell.name.startswith("cmim_array_"), cell.name
        assert (cell.family == "ring") == cell.name.endswith("_ring"), cell.name


# netlists

@pytest.mark.parametrize("name", ARRAYS)
def test_netlist_puts_top_plates_on_top_and_dummies_on_vss(name):
    cell = ARRAYS[name]
    lines = [line.split() for line in netlist.subcircuit(cell).splitlines() if line.startswith("X")]
    counts = {terminal: 0 for terminal, _ in cell.terminals}
    dummies = 0
    for words in lines:
        assert words[3:] == ["cap_cmim", "w=5.8u", "l=5.8u"], words
        if words[1:3] == ["VSS", "VSS"]:
            dummies += 1
        else:
            assert words[1] == "TOP", words
            counts[words[2]] += 1
    assert counts == dict(cell.terminals)
    assert dummies == len(cell.units(DUMMY))
    assert len(lines) == sum(1 for *_, character in cell.sites() if character != GAP)


# strap plan

@pytest.mark.parametrize("name", ARRAYS)
def test_every_unit_gets_the_same_number_of_straps(name):
    cell = ARRAYS[name]
    sites = {(column, row): character for column, row, character in cell.sites()}
    pairs = cmim_array.plan_straps(sites)
    counts = {site: 0 for site, character in sites.items() if character not in (GAP, DUMMY)}
    for pair in pairs:
        first, second = pair
        assert abs(first[0] - second[0]) + abs(first[1] - second[1]) == 1, pair
        assert DUMMY not in (sites[first], sites[second]) or sites[first] == sites[second], pair
        for site in pair:
            if site in counts:
                counts[site] += 1
    assert len(set(counts.values())) == 1, counts


def test_a_unit_no_strap_reaches_is_refused():
    sites = {(column, row): DUMMY for column in range(5) for row in range(3)}
    sites[(1, 1)], sites[(3, 1)], sites[(2, 1)] = "A", "B", DUMMY
    with pytest.raises(ValueError, match="not strapped"):
        cmim_array._joined(sites, cmim_array.plan_straps(sites))


# ratio bench

def header(cells: list[Path]) -> str:
    lines = ["* test run", ".lib cornerCAP.lib cap_typ", ".lib cornerMOSlv.lib mos_tt", ".temp 27", ".param vdd=1.2"]
    return "\n".join(lines + [f".include {path}" for path in cells]) + "\n"


def run_ratio(cells: list[Path], folder: Path) -> dict[str, float]:
    deck = (BENCHES / "cmim_array_ratio.sp").read_text().split("\n", 1)[1]
    figures = {key: float(value) for key, value in FIGURE.findall(ngspice(header(cells) + deck, folder))}
    if "array_4_1_1_1_ratio_error_pct" not in figures:
        raise BenchFailed("the bench printed no ratio error")
    return figures


def units(top: str, bottom: str, count: int, start: int, side: float = 5.8) -> str:
    return "\n".join(f"XC{start + index} {top} {bottom} cap_cmim w={side}u l={side}u" for index in range(count))


def test_ratio_bench_against_hand_capacitance(tmp_path):
    figures = run_ratio([built(name) for name in ARRAYS], tmp_path)
    unit = 1e15 * unit_capacitance_by_hand()

    # the schematic has no wiring, so every terminal is its units exactly
    assert unit == pytest.approx(51.39, abs=0.01)
    assert figures["array_2_1_a_ff"] == pytest.approx(2 * unit, rel=2e-3)
    assert figures["array_2_1_b_ff"] == pytest.approx(unit, rel=2e-3)
    assert figures["array_4_1_1_1_a_ff"] == pytest.approx(4 * unit, rel=2e-3)
    for terminal in "bcd":
        assert figures[f"array_4_1_1_1_{terminal}_ff"] == pytest.approx(unit, rel=2e-3)
    assert abs(figures["array_2_1_ratio_error_pct"]) < 0.01
    assert abs(figures["array_4_1_1_1_ratio_error_pct"]) < 0.01
    assert abs(figures["array_2_1_top_parasitic_ff"]) < 0.05


def test_ratio_bench_on_the_extracted_arrays_against_hand_capacitance(tmp_path):
    # signoff extract only writes the netlist that signoff's own runs simulate
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *ARRAYS], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    figures = run_ratio([ROOT / "build" / "extracted" / f"{name}.spice" for name in ARRAYS], tmp_path)

    # wiring adds about a femtofarad to a unit, where a wrong count or a lost terminal would be 50 fF
    unit = 1e15 * unit_capacitance_by_hand()
    assert figures["array_2_1_b_ff"] == pytest.approx(unit, rel=0.03)
    assert figures["array_2_1_a_ff"] == pytest.approx(2 * unit, rel=0.03)
    assert figures["array_4_1_1_1_a_ff"] == pytest.approx(4 * unit, rel=0.03)
    assert figures["array_4_1_1_1_d_ff"] == pytest.approx(unit, rel=0.03)
    assert figures["array_2_1_b_ff"] > unit
    assert 0 < figures["array_2_1_top_parasitic_ff"] < 0.2 * unit


def stand_ins(folder: Path, array_2_1: str, array_4_1_1_1: str) -> list[Path]:
    folder.mkdir(parents=True, exist_ok=True)
    return [stand_in(folder, "cmim_array_2_1", "TOP A B VSS", array_2_1),
            stand_in(folder, "cmim_array_4_1_1_1", "TOP A B C D VSS", array_4_1_1_1)]


def plain_4_1_1_1(b_side: float = 5.8, d_side: float = 5.8, c_side: float = 5.8) -> str:
    return "\n".join([units("TOP", "A", 4, 0), units("TOP", "B", 1, 4, b_side),
                      units("TOP", "C", 1, 5, c_side), units("TOP", "D", 1, 6, d_side)])


def error_by_hand(side: float) -> float:
    """Ratio error in percent of four 5.8 um units against one unit of the given side."""
    return 100 * (1e15 * unit_capacitance_by_hand() / (1e15 * unit_capacitance_by_hand(side)) - 1)


def test_ratio_bench_reads_a_wrong_count_and_swapped_terminals(tmp_path):
    # B given two units reads -50 %, and the terminals swapped read -75 %
    doubled = stand_ins(tmp_path / "doubled", units("TOP", "A", 2, 0) + "\n" + units("TOP", "B", 2, 2), plain_4_1_1_1())
    assert run_ratio(doubled, tmp_path / "doubled")["array_2_1_ratio_error_pct"] == pytest.approx(-50, abs=0.05)
    swapped = stand_ins(tmp_path / "swapped", units("TOP", "A", 1, 0) + "\n" + units("TOP", "B", 2, 1), plain_4_1_1_1())
    assert run_ratio(swapped, tmp_path / "swapped")["array_2_1_ratio_error_pct"] == pytest.approx(-75, abs=0.05)


@pytest.mark.parametrize("b_side, d_side, worst", [(5.9, 6.0, "d"), (6.0, 5.9, "b")])
def test_ratio_bench_names_the_worst_terminal_in_both_orders(tmp_path, b_side, d_side, worst):
    cells = stand_ins(tmp_path, units("TOP", "A", 2, 0) + "\n" + units("TOP", "B", 1, 2), plain_4_1_1_1(b_side, d_side))
    figures = run_ratio(cells, tmp_path)
    larger = 1e15 * unit_capacitance_by_hand(6.0)
    expected = 100 * (1e15 * unit_capacitance_by_hand() / larger - 1)
    assert figures[f"array_4_1_1_1_{worst}_error_pct"] == pytest.approx(expected, abs=0.02)
    assert figures["array_4_1_1_1_ratio_error_pct"] == pytest.approx(expected, abs=0.02)
    assert expected < -3


# A smaller unit reads a positive error and a larger one a negative error, so the worst is the largest in size
# whatever its sign, and C is read as well as B and D.
SIGNED = [
    ({"b": 5.65, "c": 5.8, "d": 5.9}, "b"),
    ({"b": 5.9, "c": 5.8, "d": 5.65}, "d"),
    ({"b": 5.95, "c": 5.8, "d": 5.7}, "b"),
    ({"b": 5.7, "c": 5.8, "d": 5.95}, "d"),
    ({"b": 5.9, "c": 5.65, "d": 5.95}, "c"),
    ({"b": 5.7, "c": 5.95, "d": 5.75}, "c"),
]


@pytest.mark.parametrize("sides, worst", SIGNED, ids=[f"{worst}_worst_{index}" for index, (_, worst) in enumerate(SIGNED)])
def test_ratio_bench_picks_the_largest_error_of_either_sign(tmp_path, sides, worst):
    cells = stand_ins(tmp_path, units("TOP", "A", 2, 0) + "\n" + units("TOP", "B", 1, 2),
                      plain_4_1_1_1(sides["b"], sides["d"], sides["c"]))
    figures = run_ratio(cells, tmp_path)
    expected = {terminal: error_by_hand(side) for terminal, side in sides.items()}
    for terminal, error in expected.items():
        assert figures[f"array_4_1_1_1_{terminal}_error_pct"] == pytest.approx(error, abs=0.02)
    assert max(expected, key=lambda terminal: abs(expected[terminal])) == worst
    assert figures["array_4_1_1_1_ratio_error_pct"] == pytest.approx(expected[worst], abs=0.02)

    # the other terminals' errors differ from the worst by more than the tolerance, in size or in sign
    others = [error for terminal, error in expected.items() if terminal != worst]
    assert all(abs(abs(expected[worst]) - abs(error)) > 1 or error * expected[worst] < 0 for error in others)


def test_ratio_bench_fails_without_the_arrays(tmp_path):
    with pytest.raises(BenchFailed):
        run_ratio([stand_in(tmp_path, "cmim_array_2_1", "TOP A B VSS", units("TOP", "A", 2, 0))], tmp_path)


def test_bench_drives_only_top_plates():
    deck = (BENCHES / "cmim_array_ratio.sp").read_text()
    driven = re.findall(r"^V(\w+) \w+ 0 dc 0 ac 1$", deck, re.M)
    assert sorted(driven) == ["TOP2", "TOP4"]
