"""The sizing report's VM shifts at the skewed corners against a hand-written DC sweep."""

import dataclasses
import re
import shutil
from pathlib import Path

import pytest

from test_benches import BenchFailed, ngspice as run_deck

from dendrite import load
from dendrite.analysis import report

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "skew"
PRIMITIVES = ROOT / "cells" / "primitives"

SECTION = "Skewed corners and channel length"
TITLE = "Comparator VM at tt, 1.2 V, 27 °C, and its shift at the skewed processes (mV)"
CORNER = "fs@125"
DECKS = {"fs": CASES / "comparator_fs_125.sp", "tt": CASES / "comparator_tt_125.sp"}
# each row of the report by the suffix of its output net (y_) and measure (vm_) in the decks
ROWS = {"drawn": "drawn", f"L = {report.LONGER_L_UM:g} um": "long"}

# Both sweeps step 0.5 mV on the same models and agree to about 0.01 mV. We hold them to 1 mV and
# not 3 mV, because fs@-40 lies only 1.9 mV (L = 0.26 um) and 3.3 mV (drawn) from fs@125.
TOLERANCE_MV = 1.0
# the report prints 0.01 mV, and a fresh run may differ in that digit between machines
PRINTED_MV = 0.025
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)\s*$", re.M)


class SkewFailed(Exception):
    pass


# the report's table

def skew_table(text: str) -> dict[str, dict[str, str]]:
    """The skew table of the report, each row by its label and each cell by its column heading."""
    lines = text.split("\n")
    if SECTION not in lines:
        raise SkewFailed(f"no section {SECTION!r} in the report")
    heading = f".. list-table:: {TITLE}"
    try:
        first = lines.index(heading, lines.index(SECTION))
    except ValueError:
        raise SkewFailed(f"no table {TITLE!r} in the section") from None
    if lines[first + 1:first + 3] != ["   :header-rows: 1", ""]:
        raise SkewFailed(f"line {first + 2}: the table does not open with one header row")

    rows = []
    for number, line in enumerate(lines[first + 3:], start=first + 4):
        if not line:
            break
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
        else:
            raise SkewFailed(f"line {number}: can't read {line!r}")
    if len(rows) < 2:
        raise SkewFailed("the table has no rows under its header")
    header = rows[0]
    for row in rows[1:]:
        if len(row) != len(header):
            raise SkewFailed(f"row {row[0]!r} has {len(row)} cells, the header {len(header)}")
    labels = [row[0] for row in rows[1:]]
    if len(set(labels)) != len(labels):
        raise SkewFailed(f"a row label twice in {labels}")
    return {row[0]: dict(zip(header, row)) for row in rows[1:]}


def figure(table: dict[str, dict[str, str]], label: str, column: str) -> float:
    try:
        return float(table[label][column])
    except KeyError:
        raise SkewFailed(f"no {column!r} of {label!r} in the table") from None
    except ValueError:
        raise SkewFailed(f"{label!r}, {column!r} reads {table[label][column]!r}") from None


def sizes(text: str) -> tuple[float, float]:
    """W and L in um from a cell such as 0.15/0.13."""
    try:
        w, l = (float(part) for part in text.split("/"))
    except ValueError:
        raise SkewFailed(f"{text!r} is not W/L") from None
    return w, l


# the hand sweep

def ngspice(deck: Path, folder: Path) -> str:
    try:
        return run_deck(deck.read_text(), folder)
    except BenchFailed as error:
        raise SkewFailed(str(error)) from None


def measures(output: str, names: list[str]) -> dict[str, float]:
    found = {}
    for name, value in MEASURE.findall(output):
        if name not in names:
            continue
        if name in found:
            raise SkewFailed(f"{name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise SkewFailed(f"{name} printed as {value!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SkewFailed(f"no {', '.join(missing)} in the ngspice output")
    return found


def hand_vm(deck: Path, folder: Path) -> dict[str, float]:
    """Each inverter's VM in the deck, by the suffix of its output net (V)."""
    found = measures(ngspice(deck, folder), [f"vm_{suffix}" for suffix in ROWS.values()])
    return {suffix: found[f"vm_{suffix}"] for suffix in ROWS.values()}


@pytest.fixture(scope="module")
def table():
    return skew_table((ROOT / report.REPORT).read_text())


@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    return {process: hand_vm(deck, tmp_path_factory.mktemp(process)) for process, deck in DECKS.items()}


def hand_shift_mv(swept, label: str) -> float:
    suffix = ROWS[label]
    return (swept["fs"][suffix] - swept["tt"][suffix]) * 1e3


# the decks against the study

def test_hand_decks_are_the_studys_corner_and_cells(table):
    assert dict(report.SKEWED)["fs"] == 1.32 and 125 in report.CROSSED_TEMPS

    # the two decks differ in their title and process section only
    fs, tt = (DECKS[process].read_text().split("\n") for process in ("fs", "tt"))
    assert len(fs) == len(tt)
    differing = [(first, second) for first, second in zip(fs, tt) if first != second]
    assert [first[:2] for first, _ in differing] == ["* ", ".l"]
    assert differing[1] == (".lib cornerMOSlv.lib mos_fs", ".lib cornerMOSlv.lib mos_tt")
    for line in (".temp 125", "Vdd vdd 0 1.32", ".dc Vin 0 1.32 0.5m"):
        assert line in fs, line

    body = "\n".join(fs)
    for label, suffix in ROWS.items():
        nmos, pmos = sizes(table[label]["nmos"]), sizes(table[label]["pmos"])
        assert f" y_{suffix} a 0 0 sg13_lv_nmos w={nmos[0]:g}u l={nmos[1]:g}u ng=1\n" in body, label
        assert f" y_{suffix} a vdd vdd sg13_lv_pmos w={pmos[0]:g}u l={pmos[1]:g}u ng=1\n" in body, label

    comparator = load(PRIMITIVES / "inverter_comparator.py")
    assert sizes(table["drawn"]["nmos"]) == (comparator.nmos.w, comparator.nmos.l)
    assert sizes(table["drawn"]["pmos"]) == (comparator.pmos.w, comparator.pmos.l)


@pytest.mark.parametrize("label", list(ROWS))
def test_report_shift_against_hand_sweep(swept, table, label):
    hand, reported = hand_shift_mv(swept, label), figure(table, label, CORNER)
    assert abs(hand - reported) <= TOLERANCE_MV, f"{label} at {CORNER}: report {reported:+.2f} mV, hand {hand:+.2f} mV"


@pytest.mark.parametrize("label", list(ROWS))
@pytest.mark.parametrize("column", ["fs@-40", "sf@125"])
def test_hand_sweep_tells_the_neighbouring_columns_apart(swept, table, label, column):
    assert abs(hand_shift_mv(swept, label) - figure(table, label, column)) > TOLERANCE_MV


def test_report_figures_are_what_the_report_code_computes(table, monkeypatch):
    comparator = load(PRIMITIVES / "inverter_comparator.py")
    longer_label = f"L = {report.LONGER_L_UM:g} um"
    (nmos_w, nmos_l), (pmos_w, pmos_l) = sizes(table[longer_label]["nmos"]), sizes(table[longer_label]["pmos"])

    # the bisection for the longer pmos takes most of the study's sweeps, so the reported width stands in
    # for it, and the study is cut to fs@125
    def reported_longer(cell, l, vm):
        assert (l, nmos_l, pmos_l) == (report.LONGER_L_UM,) * 3
        return dataclasses.replace(cell, nmos=dataclasses.replace(cell.nmos, w=nmos_w, l=l),
                                   pmos=dataclasses.replace(cell.pmos, w=pmos_w, l=l))

    monkeypatch.setattr(report, "equal_vm_pmos", reported_longer)
    monkeypatch.setattr(report, "SKEWED", tuple(item for item in report.SKEWED if item[0] == "fs"))
    monkeypatch.setattr(report, "CROSSED_TEMPS", (125,))
    rows = report.skew_study(comparator)

    assert [row.label for row in rows] == list(ROWS)
    for row in rows:
        assert list(row.shift) == [CORNER]
        assert row.vm["tt"] * 1e3 == pytest.approx(figure(table, row.label, "tt"), abs=PRINTED_MV), row.label
        assert row.shift[CORNER] * 1e3 == pytest.approx(figure(table, row.label, CORNER), abs=PRINTED_MV), row.label


# a run or an input that can't be read

def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="not on PATH"):
        ngspice(DECKS["fs"], tmp_path)


def test_deck_without_a_crossing_fails(tmp_path):
    with pytest.raises(SkewFailed, match="out of interval"):
        hand_vm(CASES / "no_crossing.sp", tmp_path)


GOOD_OUTPUT = "vm_drawn            =   6.74491e-01\nvm_long             =   6.94501e-01\n"


def test_measures_read_both_inverters():
    assert measures(GOOD_OUTPUT, ["vm_drawn", "vm_long"]) == {"vm_drawn": 0.674491, "vm_long": 0.694501}


@pytest.mark.parametrize("output, message", [
    ("vm_drawn            =   6.74491e-01\n", "no vm_long"),
    (GOOD_OUTPUT.replace("6.74491e-01", "6.74491x-01"), "printed as"),
    (GOOD_OUTPUT.replace("6.74491e-01", "6.74491e-01 V"), "no vm_drawn"),
    (GOOD_OUTPUT + GOOD_OUTPUT, "printed twice"),
    ("", "no vm_drawn, vm_long"),
])
def test_garbled_measures_fail(output, message):
    with pytest.raises(SkewFailed, match=message):
        measures(output, ["vm_drawn", "vm_long"])


def test_table_reads_every_row_and_column(table):
    assert list(table) == list(ROWS)
    assert list(table["drawn"]) == ["Cell", "nmos", "pmos", "tt", "sf@-40", "sf@125", "fs@-40", "fs@125"]


def garble(change: str) -> str:
    text = (ROOT / report.REPORT).read_text()
    lines = text.split("\n")
    start = lines.index(f".. list-table:: {TITLE}")
    drawn = lines.index("   * - drawn", start)
    if change == "no_section":
        return text.replace(SECTION, "Skewed corners")
    if change == "no_table":
        return text.replace(TITLE, "Comparator VM (mV)")
    if change == "no_header_rows":
        return "\n".join(lines[:start + 1] + lines[start + 2:])
    if change == "short_row":
        return "\n".join(lines[:drawn + 1] + lines[drawn + 2:])
    if change == "stray_line":
        return "\n".join(lines[:drawn] + ["   drawn again"] + lines[drawn:])
    if change == "no_rows":
        return "\n".join(lines[:drawn] + [""])
    if change == "twice":
        row = lines[drawn:drawn + 8]
        return "\n".join(lines[:drawn] + row + row + lines[drawn + 8:])
    raise ValueError(change)


@pytest.mark.parametrize("change, message", [
    ("no_section", "no section"),
    ("no_table", "no table"),
    ("no_header_rows", "one header row"),
    ("short_row", "has 7 cells"),
    ("stray_line", "can't read"),
    ("no_rows", "no rows"),
    ("twice", "row label twice"),
])
def test_garbled_table_fails(change, message):
    with pytest.raises(SkewFailed, match=message):
        skew_table(garble(change))


@pytest.mark.parametrize("cell, message", [("n/a", "reads 'n/a'"), (None, "no 'fs@125'")])
def test_unreadable_figure_fails(table, cell, message):
    row = dict(table["drawn"])
    if cell is None:
        del row[CORNER]
    else:
        row[CORNER] = cell
    with pytest.raises(SkewFailed, match=message):
        figure({"drawn": row}, "drawn", CORNER)


@pytest.mark.parametrize("text", ["0.15", "0.15/0.13/0.1", "0.15/x"])
def test_garbled_sizes_fail(text):
    with pytest.raises(SkewFailed, match="is not W/L"):
        sizes(text)
