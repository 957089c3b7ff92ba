"""logic_truth and logic_delay benches on the logic leaves, on planted wrong leaves and stand-ins."""

import re
from pathlib import Path

import pytest

from dendrite import load

from test_benches import BenchFailed, built, header, ngspice, run_bench, stand_in

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic_truth"
LEAVES = {
    "inverter": "logic_inverter",
    "driver": "logic_driver",
    "strong": "logic_driver_strong",
    "delay": "logic_delay",
    "nor2": "logic_nor2",
}
PORTS = {"logic_inverter": "A Y VDD VSS", "logic_driver": "A Y VDD VSS", "logic_driver_strong": "A Y VDD VSS",
         "logic_delay": "A Y VDD VSS",
         "logic_nor2": "A B Y VDD VSS"}
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


# logic_truth

def truth(folder: Path, replaced: dict[str, Path] | None = None, vdd: float = 1.2) -> dict[str, float]:
    """Runs logic_truth at tt on the built leaves, with some of them replaced."""
    replaced = replaced or {}
    cells = [replaced.get(name) or built(cell) for name, cell in LEAVES.items()]
    return run_bench("logic_truth", cells, folder, vdd)


def single_input(folder: Path, name: str, high: float, low: float) -> Path:
    # output at `high` for input 0 and at `low` for input 1
    cell = LEAVES[name]
    return stand_in(folder, cell, PORTS[cell], f"BOUT Y VSS V = v(A,VSS) > 0.5 ? {low} : {high}")


def nor2_levels(folder: Path, levels: dict[str, float]) -> Path:
    # the output's level for each row, keyed by the inputs A and B
    body = (f"BOUT Y VSS V = v(A,VSS) > 0.5 ? (v(B,VSS) > 0.5 ? {levels['11']} : {levels['10']})"
            f" : (v(B,VSS) > 0.5 ? {levels['01']} : {levels['00']})")
    return stand_in(folder, "logic_nor2", PORTS["logic_nor2"], body)


def others_right(figures: dict[str, float], wrong: str) -> None:
    for name in LEAVES:
        if name != wrong:
            assert figures[f"{name}_truth_errors"] == 0, name


def test_truth_of_the_leaves(tmp_path):
    figures = truth(tmp_path)
    assert sorted(figures) == sorted(f"{name}_truth_{kind}" for name in LEAVES for kind in ("errors", "margin_mv"))

    # unloaded, with rail inputs, every output sits on a rail, VDD/2 from mid-rail
    for name in LEAVES:
        assert figures[f"{name}_truth_errors"] == 0, name
        assert figures[f"{name}_truth_margin_mv"] == pytest.approx(600, abs=1), name


@pytest.mark.parametrize("case, errors", [
    ("nor2_or", 4),
    ("nor2_tied_low", 1),
    ("nor2_without_a", 1),
    ("nor2_without_b", 1),
])
def test_a_wrong_nor2_is_counted(tmp_path, case, errors):
    figures = truth(tmp_path, {"nor2": CASES / f"{case}.spice"})
    assert figures["nor2_truth_errors"] == errors
    assert figures["nor2_truth_margin_mv"] == pytest.approx(-600, abs=5)
    others_right(figures, "nor2")


@pytest.mark.parametrize("name", ["inverter", "driver", "strong", "delay"])
def test_a_wrong_single_input_leaf_is_counted_as_its_own(tmp_path, name):
    # stuck high: right for input 0, wrong for input 1
    figures = truth(tmp_path, {name: single_input(tmp_path, name, 1.2, 1.2)})
    assert figures[f"{name}_truth_errors"] == 1
    assert figures[f"{name}_truth_margin_mv"] == pytest.approx(-600, abs=1e-3)
    others_right(figures, name)


# just past mid-rail on either side
@pytest.mark.parametrize("high, low, errors, margin", [
    (0.601, 0.0, 0, 1.0),
    (0.599, 0.0, 1, -1.0),
    (1.2, 0.599, 0, 1.0),
    (1.2, 0.601, 1, -1.0),
])
def test_mid_rail(tmp_path, high, low, errors, margin):
    figures = truth(tmp_path, {"inverter": single_input(tmp_path, "inverter", high, low)})
    assert figures["inverter_truth_errors"] == errors
    assert figures["inverter_truth_margin_mv"] == pytest.approx(margin, abs=1e-3)
    others_right(figures, "inverter")


@pytest.mark.parametrize("high, low", [(0.9, 0.2), (1.0, 0.3)])
def test_weakest_level_in_either_row(tmp_path, high, low):
    figures = truth(tmp_path, {"inverter": single_input(tmp_path, "inverter", high, low)})
    assert figures["inverter_truth_errors"] == 0
    assert figures["inverter_truth_margin_mv"] == pytest.approx(300, abs=1e-3)


@pytest.mark.parametrize("levels, margin", [
    ({"00": 0.85, "01": 0.3, "10": 0.2, "11": 0.1}, 250),
    ({"00": 1.0, "01": 0.35, "10": 0.2, "11": 0.1}, 250),
    ({"00": 1.0, "01": 0.2, "10": 0.35, "11": 0.1}, 250),
    ({"00": 1.0, "01": 0.2, "10": 0.1, "11": 0.35}, 250),
], ids=["00", "01", "10", "11"])
def test_weakest_level_in_each_nor2_row(tmp_path, levels, margin):
    figures = truth(tmp_path, {"nor2": nor2_levels(tmp_path, levels)})
    assert figures["nor2_truth_errors"] == 0
    assert figures["nor2_truth_margin_mv"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("vdd, errors, margin", [(1.2, 1, -30.0), (1.08, 0, 30.0)])
def test_mid_rail_follows_the_supply(tmp_path, vdd, errors, margin):
    # the high level at 570 mV is under mid-rail at 1.2 V and over it at 1.08 V
    figures = truth(tmp_path, {"inverter": single_input(tmp_path, "inverter", 0.57, 0.0)}, vdd)
    assert figures["inverter_truth_errors"] == errors
    assert figures["inverter_truth_margin_mv"] == pytest.approx(margin, abs=1e-3)


@pytest.mark.parametrize("missing", LEAVES)
def test_truth_fails_without_a_leaf(tmp_path, missing):
    cells = [built(cell) for name, cell in LEAVES.items() if name != missing]
    with pytest.raises(BenchFailed):
        run_bench("logic_truth", cells, tmp_path)


def test_truth_fails_on_a_nor2_without_its_b_port(tmp_path):
    garbled = stand_in(tmp_path, "logic_nor2", "A Y VDD VSS", "BOUT Y VSS V = v(A,VSS) > 0.5 ? 0 : 1.2")
    with pytest.raises(BenchFailed):
        truth(tmp_path, {"nor2": garbled})


# logic_delay

DELAY_FIGURES = ["delay_rise_ps", "delay_fall_ps", "delay_rise_edge_ps", "delay_fall_edge_ps"]


@pytest.fixture(scope="module")
def delay_tt(tmp_path_factory) -> dict[str, float]:
    cells = [built(cell) for cell in ("logic_inverter", "logic_driver", "logic_delay")]
    return run_bench("logic_delay", cells, tmp_path_factory.mktemp("delay"))


def device_current(folder: Path, device: str, width: float, length: float) -> float:
    """Drain current in uA of one device at |Vgs| = |Vds| = 1.2 V, tt."""
    if device == "nmos":
        netlist = f"VD d 0 1.2\nXM d d 0 0 sg13_lv_nmos w={width}u l={length}u ng=1\n"
    else:
        netlist = f"VD d 0 -1.2\nXM d d 0 0 sg13_lv_pmos w={width}u l={length}u ng=1\n"
    output = ngspice(header([], 1.2) + netlist + ".control\nop\nlet drain = abs(i(vd))\necho drain = $&drain\n.endc\n.end\n",
                     folder)
    return 1e6 * float(dict(FIGURE.findall(output))["drain"])


# Hand estimate at tt, 1.2 V: the cell's pmos (0.30/0.80) charges FIRST and its nmos
# (0.15/0.80) discharges it, each with its saturation current. The gate areas take the kit's
# oxide, 2.240 nm for the nmos and 1.970 nm for the pmos, so 15.41 and 17.53 fF/um2:
#   logic_delay input, 0.12 um2 nmos and 0.24 um2 pmos          6.06 fF
#   logic_driver input, 0.117 um2 nmos and 0.234 um2 pmos       5.90 fF
#   the cell's own drains, the kit's default diffusion (0.34 um
#   long) at zero bias, 0.075 fF nmos and 0.129 fF pmos         0.20 fF
# so C = 12.16 fF. At |Vgs| = |Vds| = 1.2 V the pmos alone gives 12.71 uA and the nmos
# 24.36 uA, so the rise is C * 0.6 V / 12.71 uA = 574 ps and the fall C * 0.6 V / 24.36 uA
# = 300 ps. The bench gives 526 ps and 262 ps on the schematic netlists.
LOAD_FF = 6.06 + 5.90 + 0.20
PMOS_UA = 12.71
NMOS_UA = 24.36
DELAY_CELL = load(ROOT / "cells" / "primitives" / "logic_delay.py")


def test_delay_against_hand_calculation(tmp_path, delay_tt):
    assert sorted(delay_tt) == sorted(DELAY_FIGURES)
    pmos, nmos = DELAY_CELL.pmos, DELAY_CELL.nmos
    assert (pmos.w, pmos.l, nmos.w, nmos.l) == (0.30, 0.80, 0.15, 0.80)
    assert device_current(tmp_path / "pmos", "pmos", pmos.w, pmos.l) == pytest.approx(PMOS_UA, rel=0.01)
    assert device_current(tmp_path / "nmos", "nmos", nmos.w, nmos.l) == pytest.approx(NMOS_UA, rel=0.01)

    rise = LOAD_FF * 0.6 / PMOS_UA * 1000
    fall = LOAD_FF * 0.6 / NMOS_UA * 1000
    assert (rise, fall) == pytest.approx((574, 300), abs=1)
    assert delay_tt["delay_rise_ps"] == pytest.approx(rise, rel=0.35)
    assert delay_tt["delay_fall_ps"] == pytest.approx(fall, rel=0.35)


# Stand-ins: each leaf an ideal switch, with its own capacitance at A. The cell under test
# drives a driver's and a delay cell's inputs, so 50% delays are R (C_driver + C_delay) ln 2
# from the input's 50% point, and 10-90% edges R (C_driver + C_delay) ln 9.
DRIVER_INPUT = 4e-15
DELAY_INPUT = 6e-15


def switched(folder: Path, cell: str, pull_up: float, pull_down: float, input_capacitance: float) -> Path:
    body = "\n".join([
        "SUP Y VDD VDD A switch_up",
        "SDOWN Y VSS A VSS switch_down",
        f"CIN A VSS {input_capacitance:g}",
        f".model switch_up sw vt=0.6 vh=0 ron={pull_up:g} roff=1g",
        f".model switch_down sw vt=0.6 vh=0 ron={pull_down:g} roff=1g",
    ])
    return stand_in(folder, cell, "A Y VDD VSS", body)


def switched_leaves(folder: Path, pull_up: float, pull_down: float) -> list[Path]:
    return [
        switched(folder, "logic_inverter", 1e3, 1e3, 1e-15),
        switched(folder, "logic_driver", 1e3, 1e3, DRIVER_INPUT),
        switched(folder, "logic_delay", pull_up, pull_down, DELAY_INPUT),
    ]


@pytest.mark.parametrize("pull_up, pull_down", [(50e3, 25e3), (25e3, 50e3)])
def test_delay_stand_ins(tmp_path, pull_up, pull_down):
    figures = run_bench("logic_delay", switched_leaves(tmp_path, pull_up, pull_down), tmp_path / "bench")
    load = DRIVER_INPUT + DELAY_INPUT
    assert figures["delay_rise_ps"] == pytest.approx(pull_up * load * 0.6931e12, rel=0.02)
    assert figures["delay_fall_ps"] == pytest.approx(pull_down * load * 0.6931e12, rel=0.02)
    assert figures["delay_rise_edge_ps"] == pytest.approx(pull_up * load * 2.1972e12, rel=0.02)
    assert figures["delay_fall_edge_ps"] == pytest.approx(pull_down * load * 2.1972e12, rel=0.02)


@pytest.mark.parametrize("pull_up, pull_down", [
    (1e6, 25e3),
    (25e3, 1e6),
], ids=["rise_too_slow", "fall_too_slow"])
def test_delay_fails_on_an_edge_that_does_not_finish(tmp_path, pull_up, pull_down):
    # 1 MOhm into 10 fF takes 22 ns from 10% to 90%, longer than the bench's half period
    with pytest.raises(BenchFailed):
        run_bench("logic_delay", switched_leaves(tmp_path, pull_up, pull_down), tmp_path / "bench")


@pytest.mark.parametrize("tie", ["VSS", "VDD"])
def test_delay_fails_on_a_stuck_cell(tmp_path, tie):
    cells = switched_leaves(tmp_path, 25e3, 25e3)[:2]
    cells.append(stand_in(tmp_path, "logic_delay", "A Y VDD VSS", f"CIN A VSS {DELAY_INPUT:g}\nVTIE Y {tie} 0"))
    with pytest.raises(BenchFailed):
        run_bench("logic_delay", cells, tmp_path / "bench")


@pytest.mark.parametrize("missing", ["logic_inverter", "logic_driver", "logic_delay"])
def test_delay_fails_without_a_leaf(tmp_path, missing):
    cells = [built(cell) for cell in ("logic_inverter", "logic_driver", "logic_delay") if cell != missing]
    with pytest.raises(BenchFailed):
        run_bench("logic_delay", cells, tmp_path / "bench")
