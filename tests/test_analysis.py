import math
import re
from pathlib import Path

import numpy as np
import pytest

from dendrite import analysis, load
from dendrite.analysis import (AnalysisError, SquareLaw, TableError, crossing, fit_square_law, pmos_k_for,
                               pmos_width, read_table, simulated_switching_point, spice, switching_point)
from dendrite.analysis.__main__ import main
from dendrite.description import GRID_UM

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "analysis"
INVERTERS = ["inverter_comparator", "inverter_half", "inverter_neuron1", "inverter_neuron0", "inverter_buffer"]

# Estimate against DC sweep at tt. Doubling Kn moves the estimate by about -34 mV and swapping Kn and Kp
# by +20 to +25 mV, so either planted error fails by a wide margin.
TOLERANCE_V = 0.005


def law(device, w, l, vt, kprime, fingers=1):
    return SquareLaw(device, w, l, vt, kprime, fingers)


# hand calculation

def test_switching_point_by_hand():
    # Kn = 100 uA/V2 * 2 = 200 uA/V2, Kp = 50 uA/V2, so sqrt(Kn/Kp) = 2
    nmos = law("sg13_lv_nmos", 0.26, 0.13, 0.40, 100e-6)
    pmos = law("sg13_lv_pmos", 0.13, 0.13, 0.35, 50e-6)
    assert nmos.k == pytest.approx(200e-6)
    assert switching_point(1.2, nmos, pmos) == pytest.approx((1.2 - 0.35 + 0.40 * 2) / 3)
    assert switching_point(1.2, nmos, pmos) == pytest.approx(0.55)


def test_fingers_add_up():
    assert law("sg13_lv_pmos", 0.5, 0.13, 0.4, 70e-6, fingers=2).k == pytest.approx(2 * 70e-6 * 0.5 / 0.13)


def test_pmos_k_gives_back_the_target():
    nmos = law("sg13_lv_nmos", 0.26, 0.13, 0.40, 100e-6)
    assert pmos_k_for(0.55, 1.2, nmos, 0.35) == pytest.approx(50e-6)
    for target in (0.45, 0.6, 0.8):
        kp = pmos_k_for(target, 1.2, nmos, 0.35)
        assert switching_point(1.2, nmos, law("sg13_lv_pmos", 1.0, 1.0, 0.35, kp)) == pytest.approx(target)


def test_pmos_k_refuses_a_target_outside_the_thresholds():
    nmos = law("sg13_lv_nmos", 0.26, 0.13, 0.40, 100e-6)
    pmos_k_for(0.401, 1.2, nmos, 0.35)
    pmos_k_for(0.849, 1.2, nmos, 0.35)
    with pytest.raises(ValueError):
        pmos_k_for(0.399, 1.2, nmos, 0.35)
    with pytest.raises(ValueError):
        pmos_k_for(0.851, 1.2, nmos, 0.35)


def made_up_pmos(w, l):
    # narrow devices carry more per micron and have a higher threshold
    return law("sg13_lv_pmos", w, l, 0.38 + 0.003 / w, 60e-6 * (1 + 0.05 / w))


def test_pmos_width_iterates_to_the_target():
    nmos = law("sg13_lv_nmos", 0.15, 0.13, 0.41, 250e-6)
    sizing = pmos_width(0.6, 1.2, nmos, 0.13, made_up_pmos)
    assert len(sizing.steps) > 2
    assert abs(sizing.steps[-1][1] - sizing.steps[-1][0]) < GRID_UM
    assert sizing.w / GRID_UM == pytest.approx(round(sizing.w / GRID_UM), abs=1e-6)
    assert switching_point(1.2, nmos, sizing.pmos) == pytest.approx(0.6, abs=0.001)
    assert sizing.pmos.w == sizing.w


def test_pmos_width_on_a_coarser_grid():
    # the kit's Magic generator draws a 0.435 um device 0.44 um wide
    nmos = law("sg13_lv_nmos", 0.15, 0.13, 0.41, 250e-6)
    sizing = pmos_width(0.6, 1.2, nmos, 0.13, made_up_pmos, grid=0.01)
    assert sizing.w / 0.01 == pytest.approx(round(sizing.w / 0.01), abs=1e-6)
    assert switching_point(1.2, nmos, sizing.pmos) == pytest.approx(0.6, abs=0.002)


def test_pmos_width_in_fingers():
    nmos = law("sg13_lv_nmos", 0.2, 0.13, 0.41, 150e-6, fingers=2)
    sizing = pmos_width(0.6, 1.2, nmos, 0.13, made_up_pmos, fingers=2)
    assert sizing.pmos.fingers == 2
    assert sizing.pmos.w * 2 == pytest.approx(sizing.w)
    assert switching_point(1.2, nmos, sizing.pmos) == pytest.approx(0.6, abs=0.001)


def test_pmos_width_refuses_a_device_under_the_minimum():
    nmos = law("sg13_lv_nmos", 0.15, 0.13, 0.41, 250e-6)
    with pytest.raises(ValueError):
        pmos_width(0.42, 1.2, nmos, 0.13, made_up_pmos)


# fits and crossings

def test_fit_recovers_vt_and_k():
    vgs = np.linspace(0.54, 0.66, 25)
    vt, k = fit_square_law(vgs, 300e-6 / 2 * (vgs - 0.41) ** 2)
    assert vt == pytest.approx(0.41)
    assert k == pytest.approx(300e-6)


def test_fit_refuses_too_few_points_or_no_current():
    with pytest.raises(AnalysisError):
        fit_square_law([0.5, 0.6], [1e-6, 2e-6])
    with pytest.raises(AnalysisError):
        fit_square_law([0.5, 0.6, 0.7], [1e-6, 0.0, 2e-6])


def test_crossing_interpolates_and_refuses_none():
    x = np.array([0.0, 0.1, 0.2, 0.3])
    assert crossing(x, np.array([0.3, 0.1, -0.1, -0.3])) == pytest.approx(0.15)
    assert crossing(x, np.array([-0.3, -0.1, 0.1, 0.3])) == pytest.approx(0.15)
    with pytest.raises(AnalysisError):
        crossing(x, np.array([0.3, 0.2, 0.1, 0.05]))


# ngspice

@pytest.mark.parametrize("name", INVERTERS)
def test_switching_point_against_dc_sweep(name):
    cell = load(ROOT / "cells" / "primitives" / f"{name}.py")
    table = read_table()
    nmos, pmos = table.law(cell.nmos, cell.vm), table.law(cell.pmos, cell.vm)
    estimate = switching_point(1.2, nmos, pmos)
    swept = simulated_switching_point(ROOT / "build" / "spice" / f"{name}.spice", name)
    assert abs(estimate - swept) <= TOLERANCE_V, f"estimate {estimate:.4f} V, DC sweep {swept:.4f} V"
    assert abs(swept - cell.vm) <= TOLERANCE_V

    doubled = SquareLaw(nmos.device, nmos.w, nmos.l, nmos.vt, 2 * nmos.kprime, nmos.fingers)
    swapped = (law(nmos.device, 1.0, 1.0, nmos.vt, pmos.k), law(pmos.device, 1.0, 1.0, pmos.vt, nmos.k))
    assert abs(switching_point(1.2, doubled, pmos) - swept) > 2 * TOLERANCE_V
    assert abs(switching_point(1.2, *swapped) - swept) > 2 * TOLERANCE_V


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AnalysisError):
        simulated_switching_point(tmp_path / "inverter_comparator.spice", "inverter_comparator")


def test_missing_ngspice_fails(monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-not-installed")
    with pytest.raises(AnalysisError):
        analysis.fit_device("sg13_lv_nmos", 0.15, 0.13, 0.6)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(AnalysisError):
        analysis.fit_device("sg13_lv_nmos", 0.15, 0.13, 0.6)


def test_an_error_in_control_fails():
    # ngspice exits 0 here, having measured a node that is not in the circuit
    body = ["V1 a 0 1", "R1 a 0 1k"]
    good = analysis.deck("measure", analysis.TT, body, ["dc V1 0 1 0.5", "meas dc current find i(V1) at=1"])
    assert analysis.simulate(good).measures["current"] == pytest.approx(-1e-3)
    bad = analysis.deck("measure", analysis.TT, body, ["dc V1 0 1 0.5", "meas dc current find v(b) at=1"])
    with pytest.raises(AnalysisError):
        analysis.simulate(bad)


def test_committed_table_matches_a_fresh_fit(tmp_path):
    descriptions = [str(ROOT / "cells" / "primitives" / f"{name}.py") for name in INVERTERS]
    assert main(["fit", *descriptions, "--table", str(tmp_path / "fresh.csv")]) == 0
    fresh, committed = read_table(tmp_path / "fresh.csv"), read_table()
    assert fresh.laws.keys() == committed.laws.keys()
    for key, fit in fresh.laws.items():
        assert committed.laws[key].vt == pytest.approx(fit.vt, abs=1e-4)
        assert committed.laws[key].kprime == pytest.approx(fit.kprime, rel=1e-4)


# table

def test_table_round_trip(tmp_path):
    rows = [(law("sg13_lv_nmos", 0.15, 0.13, 0.41151, 246.405e-6), 0.6),
            (law("sg13_lv_pmos", 0.435, 0.13, 0.3908, 68.706e-6), 0.6)]
    path = tmp_path / "table.csv"
    path.write_text(analysis.format_table(rows, "python -m dendrite.analysis fit"))
    assert path.read_text().startswith("# Generated by `python -m dendrite.analysis fit`")
    table = read_table(path)
    assert len(table.laws) == 2
    assert table.laws[("sg13_lv_pmos", 0.435, 0.13, 0.6)].kprime == pytest.approx(68.706e-6)


def test_good_case_reads():
    assert len(read_table(CASES / "good.csv").laws) == 2


def test_missing_table_raises(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "squarelaw_tt.csv")


@pytest.mark.parametrize("case", ["unparsed_line", "garbled_value", "truncated", "wrong_count", "no_header",
                                  "after_end", "repeated_row", "unknown_device"])
def test_bad_table_raises(case):
    with pytest.raises(TableError):
        read_table(CASES / f"{case}.csv")


def test_size_missing_from_table_raises():
    cell = load(ROOT / "cells" / "primitives" / "inverter_comparator.py")
    with pytest.raises(TableError):
        read_table(CASES / "good.csv").law(cell.pmos, cell.vm)


def square_law_by_hand(table, cell) -> float:
    """VM = (VDD - |Vtp| + Vtn sqrt(Kn/Kp)) / (1 + sqrt(Kn/Kp)), from the table's rows of the cell's own devices."""
    rows = {}
    for mos in (cell.nmos, cell.pmos):
        fit = table.laws[(mos.device, round(mos.finger_w, 3), round(mos.l, 3), round(cell.vm, 3))]
        rows[mos.device] = (fit.vt, fit.kprime * mos.fingers * mos.finger_w / mos.l)
    (vtn, kn), (vtp, kp) = rows["sg13_lv_nmos"], rows["sg13_lv_pmos"]
    ratio = math.sqrt(kn / kp)
    return (1.2 - vtp + vtn * ratio) / (1 + ratio)


@pytest.mark.parametrize("name", INVERTERS)
def test_table_estimate_is_the_square_law_of_its_own_fits(name):
    cell = load(ROOT / "cells" / "primitives" / f"{name}.py")
    table = read_table()
    estimate = table.estimate(cell)
    assert estimate == pytest.approx(square_law_by_hand(table, cell), abs=1e-9)

    swept = simulated_switching_point(ROOT / "build" / "spice" / f"{name}.spice", name)
    assert abs(estimate - swept) <= TOLERANCE_V, f"estimate {estimate:.4f} V, DC sweep {swept:.4f} V"


def test_vm_command_prints_the_estimate_and_the_sweep(capsys):
    descriptions = [str(ROOT / "cells" / "primitives" / f"{name}.py") for name in INVERTERS]
    assert main(["vm", *descriptions, "--build", str(ROOT / "build")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == len(INVERTERS)

    table = read_table()
    pattern = re.compile(r"(\w+): estimate (\d+\.\d) mV, DC sweep (\d+\.\d) mV, difference ([+-]\d+\.\d) mV")
    for line, name in zip(lines, INVERTERS):
        match = pattern.fullmatch(line)
        assert match and match[1] == name, line
        estimate, swept, difference = float(match[2]), float(match[3]), float(match[4])
        by_hand = 1000 * square_law_by_hand(table, load(ROOT / "cells" / "primitives" / f"{name}.py"))
        assert estimate == pytest.approx(by_hand, abs=0.05)
        assert difference == pytest.approx(estimate - swept, abs=0.15)
        assert abs(difference) <= 1000 * TOLERANCE_V



# the input at which the output falls through a level

def test_input_at_a_level_against_the_switching_point():
    # at VM the output equals the input, so the input at which the output falls through VM is VM
    cell = load(ROOT / "cells" / "primitives" / "inverter_comparator.py")
    vm = analysis.swept_vm(cell)
    assert analysis.swept_input_at(cell, vm) == pytest.approx(vm, abs=0.001)


@pytest.mark.parametrize("low, high", [(0.5, 0.7), (0.7, 0.5)])
def test_input_at_a_level_falls_as_the_level_rises(low, high):
    cell = load(ROOT / "cells" / "primitives" / "inverter_comparator.py")
    at = {level: analysis.swept_input_at(cell, level) for level in (low, high)}
    assert at[min(low, high)] > at[max(low, high)]


@pytest.mark.parametrize("level", [1.21, -0.01])
def test_input_at_a_level_outside_the_output_fails(level):
    cell = load(ROOT / "cells" / "primitives" / "inverter_comparator.py")
    with pytest.raises(AnalysisError):
        analysis.swept_input_at(cell, level)
