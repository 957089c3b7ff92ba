import dataclasses
import re
from pathlib import Path

import pytest

from dendrite import analysis, load
from dendrite.analysis import (AnalysisError, ChargeCurve, GateModel, SquareLaw, read_charge, read_table, spice,
                               switching_point)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "analysis"
PRIMITIVES = ROOT / "cells" / "primitives"
VDD = 1.2

# input-referred distance between the model's threshold and a schematic transient
TRANSIENT_TOLERANCE_V = 0.003


def linear_model(stage, vm, parasitic=0.0, unit=50e-15, release=0.0):
    """The model with a fixed parasitic to ground and no gate charge, for the hand formulas."""
    none = ChargeCurve.none(VDD)
    return GateModel(analysis.stage(stage), VDD, vm, unit, (("vss", parasitic * unit),), none, none, release)


# hand formulas

@pytest.mark.parametrize("p", [0.0, 0.05])
def test_quarter_threshold_by_hand(p):
    # Vg = VDD - 2C (VDD - Vin) / (3C + Cp), so Vin = VDD - (VDD - VM)(3 + p)/2
    model = linear_model("quarter", 0.61, p)
    step = model.stage.steps[0]
    assert model.threshold(step) == pytest.approx(VDD - (VDD - 0.61) * (3 + p) / 2)
    assert model.gate(step, 0.4) == pytest.approx(VDD - 2 * (VDD - 0.4) / (3 + p), abs=1e-9)


def test_quarter_at_half_supply_lands_on_a_quarter():
    model = linear_model("quarter", VDD / 2)
    assert model.threshold(model.stage.steps[0]) == pytest.approx(VDD / 4)


@pytest.mark.parametrize("p", [0.0, 0.05])
def test_three_quarter_and_its_grounded_reference(p):
    driven = linear_model("three_quarter", VDD / 2, p)
    grounded = linear_model("three_quarter_grounded", VDD / 2, p)
    # driven: 2C (VM - Vin) + C VM + p C VM = p C VDD, so Vin = ((3 + p) VM - p VDD) / 2
    assert driven.threshold(driven.stage.steps[0]) == pytest.approx(((3 + p) * VDD / 2 - p * VDD) / 2)
    # tied to ground, the reference unit only loads the gate, as in the 1/4 stage
    quarter = linear_model("quarter", VDD / 2, p)
    assert grounded.threshold(grounded.stage.steps[0]) == pytest.approx(quarter.threshold(quarter.stage.steps[0]))
    if p == 0:
        assert grounded.threshold(grounded.stage.steps[0]) == pytest.approx(VDD / 4)


@pytest.mark.parametrize("p", [0.0, 0.05])
def test_neuron1_both_halves_by_hand(p):
    # Vg = (2 Vin + V1/2b) / (3 + p), so Vin = (VM (3 + p) - V1/2b) / 2
    model = linear_model("neuron1", 0.59, p)
    lower, upper = model.stage.steps
    assert model.threshold(lower) == pytest.approx((0.59 * (3 + p) - VDD) / 2)
    assert model.threshold(upper) == pytest.approx(0.59 * (3 + p) / 2)
    assert model.gate(lower, 0.3) == pytest.approx((2 * 0.3 + VDD) / (3 + p), abs=1e-9)


@pytest.mark.parametrize("p", [0.0, 0.05])
def test_neuron0_four_steps_by_hand(p):
    # Vg = (4 Vin + V1/4b + V1/2b + V3/4b) / (7 + p)
    model = linear_model("neuron0", 0.6, p)
    for step, high in zip(model.stage.steps, (3, 2, 1, 0)):
        assert model.threshold(step) == pytest.approx((0.6 * (7 + p) - high * VDD) / 4)
    if p == 0:
        assert [model.threshold(step) for step in model.stage.steps] == pytest.approx([0.15, 0.45, 0.75, 1.05])


def test_parasitic_moves_inverter_stages_down_and_neurons_up():
    # p VDD / 4 at VM = VDD/2
    for name, sign in (("quarter", -1), ("neuron1", +1)):
        clean, loaded = linear_model(name, VDD / 2, 0.0), linear_model(name, VDD / 2, 0.05)
        step = clean.stage.steps[0]
        assert loaded.threshold(step) - clean.threshold(step) == pytest.approx(sign * 0.05 * VDD / 4)


def test_release_step_enters_as_held_charge():
    # a gate released 1 mV above VDD reads 1 mV higher, so the 1/4 threshold falls by (3 + p)/2 mV
    clean, released = linear_model("quarter", 0.61), linear_model("quarter", 0.61, release=0.001)
    step = clean.stage.steps[0]
    assert released.threshold(step) - clean.threshold(step) == pytest.approx(-0.0015)


def test_target_gives_back_the_ideal_threshold():
    for name in ("quarter", "three_quarter", "neuron1", "neuron0"):
        model = linear_model(name, 0.6, 0.04, release=0.0008)
        for step in model.stage.steps:
            target = analysis.target_vm(model, step)
            assert model.threshold(step, target) == pytest.approx(step.k * VDD / 8, abs=1e-9)
            assert model.gate(step, step.k * VDD / 8) == pytest.approx(target, abs=1e-6)


def test_half_inverter_threshold_is_its_switching_point():
    model = GateModel(analysis.stage("half"), VDD, 0.601)
    assert model.threshold(model.stage.steps[0]) == 0.601
    assert analysis.target_vm(model, model.stage.steps[0]) == pytest.approx(VDD / 2)


def test_gate_outside_the_sweep_fails():
    model = linear_model("quarter", 0.61)
    with pytest.raises(AnalysisError):
        model.gate(model.stage.steps[0], 5.0)
    with pytest.raises(AnalysisError):
        ChargeCurve.none(VDD)(1.4)


def test_no_switching_point_reaches_the_target():
    # a parasitic of 10 units would need a VM of 1.06 V, above 0.8 VDD
    with pytest.raises(AnalysisError):
        analysis.target_vm(linear_model("quarter", 0.6, 10.0), analysis.stage("quarter").steps[0])


# worst of several

@pytest.mark.parametrize("errors, expected", [
    ({"t1": 0.002, "t3": -0.004}, ("t3", -0.004)),
    ({"t1": -0.004, "t3": 0.002}, ("t1", -0.004)),
    ({"t1": 0.004, "t3": -0.002}, ("t1", 0.004)),
    ({"t1": -0.002, "t3": 0.004}, ("t3", 0.004)),
])
def test_largest_keeps_sign_in_either_order(errors, expected):
    assert analysis.largest(errors) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(AnalysisError):
        analysis.largest({})


def made_up_fit(vt_of_width):
    return lambda w, l: SquareLaw("sg13_lv_pmos", w, l, vt_of_width(w), 70e-6)


@pytest.mark.parametrize("nearer", ["below", "above"])
def test_nearest_on_grid_picks_either_neighbour(nearer):
    # the solved width 0.365 um sits between two steps; each neighbour is fitted at its own width
    nmos = SquareLaw("sg13_lv_nmos", 0.3, 0.13, 0.41, 120e-6)
    fit = made_up_fit(lambda w: 0.39)
    vm_below = switching_point(VDD, nmos, fit(0.36, 0.13))
    vm_above = switching_point(VDD, nmos, fit(0.37, 0.13))
    target = vm_below + 0.2 * (vm_above - vm_below) if nearer == "below" else vm_above - 0.2 * (vm_above - vm_below)
    width, law = analysis.nearest_on_grid(target, VDD, nmos, 0.13, fit, 0.365)
    assert width == (0.36 if nearer == "below" else 0.37)
    assert law.w == width


# charge sweep files

def test_charge_of_a_linear_node():
    # 2 fF on the gate column and 1 fF on the drain column
    gate, drain = read_charge(CASES / "charge_good.txt", VDD)
    assert gate.capacitance(0.0, VDD) == pytest.approx(2e-15, rel=1e-6)
    assert drain.capacitance(0.3, 0.9) == pytest.approx(1e-15, rel=1e-6)
    assert read_charge(CASES / "charge_50_rows.txt", VDD)[0].capacitance(0.0, VDD) == pytest.approx(2e-15, rel=1e-6)


@pytest.mark.parametrize("case", ["garbled", "ragged", "missing_column", "short_ramp", "ramp_just_short", "falling",
                                  "few_rows", "49_rows", "header_only"])
def test_bad_charge_sweep_fails(case):
    with pytest.raises(AnalysisError):
        read_charge(CASES / f"charge_{case}.txt", VDD)


def test_missing_charge_sweep_fails(tmp_path):
    with pytest.raises(AnalysisError):
        read_charge(tmp_path / "charge.txt", VDD)


def test_charge_cases_match_their_generator(tmp_path, monkeypatch):
    import runpy

    generator = runpy.run_path(str(CASES / "charge_cases.py"))
    monkeypatch.setitem(generator["main"].__globals__, "HERE", tmp_path)
    generator["main"]()
    for fresh in tmp_path.iterdir():
        assert fresh.read_text() == (CASES / fresh.name).read_text(), fresh.name


# against ngspice

@pytest.fixture(scope="module")
def comparator():
    return load(PRIMITIVES / "inverter_comparator.py")


def test_unit_capacitance_against_hand_value(comparator):
    release = analysis.release_step(analysis.stage("quarter"), comparator)
    # 1.5 fF/um2 over 5.8 um squared and 40 aF/um of perimeter: 51.39 fF
    assert analysis.unit_capacitance_by_hand() == pytest.approx(51.388e-15, rel=1e-4)
    assert release.unit == pytest.approx(analysis.unit_capacitance_by_hand(), rel=0.005)


def ac_capacitance(cell, volts, folder):
    """Small-signal capacitance of the inverter's gate and of the off pmos reset's drain, from one AC run."""
    body = [f".include {analysis.inverter_include(cell, folder)}",
            "Vdd vdd 0 1.2",
            f"Vgate a 0 dc {volts:g} ac 1",
            f"Vdrain d 0 dc {volts:g} ac 1",
            f"X1 a y vdd 0 {cell.name}",
            analysis.reset_line("XR", "d", "vdd", analysis.RESET_PMOS)]
    control = ["ac lin 1 1meg 1meg",
               "let gate = -imag(i(vgate)) / (2 * pi * 1meg)",
               "let drain = -imag(i(vdrain)) / (2 * pi * 1meg)",
               "echo gate = $&gate", "echo drain = $&drain"]
    run = analysis.simulate(analysis.deck("gate and drain capacitance", analysis.TT, body, control))
    return run.measures["gate"], run.measures["drain"]


@pytest.mark.parametrize("volts", [0.2, 1.1])
def test_charge_slopes_against_ac_capacitance(comparator, volts, tmp_path):
    # away from VM the output is flat, so quasi-static and small-signal capacitance agree
    gate, drain = analysis.charge_sweep(comparator, analysis.RESET_PMOS)
    ac_gate, ac_drain = ac_capacitance(comparator, volts, tmp_path)
    assert gate.capacitance(volts - 0.01, volts + 0.01) == pytest.approx(ac_gate, rel=0.03)
    assert drain.capacitance(volts - 0.01, volts + 0.01) == pytest.approx(ac_drain, rel=0.03)


@pytest.mark.parametrize("name, sign", [("quarter", +1), ("neuron1", -1)])
def test_release_step_against_a_full_refresh(name, sign):
    # with every input left at its refresh level, the evaluated gate is the released one
    stage = analysis.stage(name)
    cell = load(PRIMITIVES / f"{stage.cell}.py")
    release = analysis.release_step(stage, cell)
    held = analysis.Step(stage.steps[0].k, tuple((coupling.net, coupling.refresh) for coupling in stage.couplings
                                                 if coupling.net != stage.input))
    refresh_input = next(coupling.refresh for coupling in stage.couplings if coupling.net == stage.input)
    park = VDD if stage.park == "VDD" else 0.0
    gate = analysis.evaluated_gate(stage, cell, held, refresh_input * VDD)
    # the pmos reset's rising gate couples the gate up, the nmos reset's falling gate couples it down
    assert sign * release.step > 0.0002
    assert gate - park == pytest.approx(release.step, abs=0.05e-3)


def test_a_plain_stage_has_no_release_and_no_floating_gate(comparator):
    half = analysis.stage("half")
    with pytest.raises(AnalysisError):
        analysis.release_step(half, comparator)
    with pytest.raises(AnalysisError):
        analysis.evaluated_gate(half, comparator, half.steps[0], 0.6)


def test_ngspice_runs_fail_without_ngspice(comparator, monkeypatch):
    monkeypatch.setattr(spice, "NGSPICE", "ngspice-not-installed")
    quarter = analysis.stage("quarter")
    with pytest.raises(AnalysisError):
        analysis.charge_sweep(comparator, analysis.RESET_PMOS)
    with pytest.raises(AnalysisError):
        analysis.release_step(quarter, comparator)
    with pytest.raises(AnalysisError):
        analysis.evaluated_gate(quarter, comparator, quarter.steps[0], 0.3)


@pytest.fixture(scope="module")
def quarter(comparator):
    table = read_table()
    nmos, pmos = table.law(comparator.nmos, comparator.vm), table.law(comparator.pmos, comparator.vm)
    # the comparator is sized for the extracted stage, so the model takes its wiring from there
    stage = analysis.stage("quarter")
    wiring = analysis.stage_wiring(stage, ROOT / "build" / "extracted")
    model = analysis.gate_model(stage, comparator, switching_point(VDD, nmos, pmos), analysis.TT, wiring)
    return stage, model, nmos, pmos, analysis.swept_vm(comparator)


def transient_error(comparator, quarter, model) -> float:
    """Input-referred distance of the gate from the inverter's DC VM, with VIN at the model's threshold."""
    stage, _, _, _, swept = quarter
    step = stage.steps[0]
    gate = analysis.evaluated_gate(stage, comparator, step, model.threshold(step), wiring=model.wiring)
    return (gate - swept) * model.input_gain(step)


def test_model_against_transient_of_the_quarter_stage(comparator, quarter):
    stage, model, *_ = quarter
    assert model.threshold(stage.steps[0]) == pytest.approx(0.3, abs=0.002)
    assert abs(transient_error(comparator, quarter, model)) <= TRANSIENT_TOLERANCE_V


@pytest.mark.parametrize("corner", ["sf_cold", "fs_hot"])
def test_model_against_transient_at_a_corner(corner):
    # the report's corner table uses the DC-sweep VM there; Neuron.1 moved furthest from it
    stage = analysis.stage("neuron1")
    cell = load(PRIMITIVES / f"{stage.cell}.py")
    at = analysis.CORNERS[corner]
    swept = analysis.swept_vm(cell, at)
    model = analysis.gate_model(stage, cell, swept, at)
    step = stage.steps[0]
    gate = analysis.evaluated_gate(stage, cell, step, model.threshold(step), at)
    assert abs((gate - swept) * model.input_gain(step)) <= TRANSIENT_TOLERANCE_V


def planted(quarter, error: str) -> GateModel:
    stage, model, nmos, pmos, _ = quarter
    if error == "k_doubled":
        doubled = dataclasses.replace(nmos, kprime=2 * nmos.kprime)
        return model.with_vm(switching_point(VDD, doubled, pmos))
    if error == "k_swapped":
        swapped_n = SquareLaw(nmos.device, 1.0, 1.0, nmos.vt, pmos.k)
        swapped_p = SquareLaw(pmos.device, 1.0, 1.0, pmos.vt, nmos.k)
        return model.with_vm(switching_point(VDD, swapped_n, swapped_p))
    if error == "rail_swapped":
        return dataclasses.replace(model, stage=dataclasses.replace(stage, park="VSS"))
    raise ValueError(error)


@pytest.mark.parametrize("error", ["k_doubled", "k_swapped", "rail_swapped"])
def test_planted_model_errors_fail_the_transient(comparator, quarter, error):
    assert abs(transient_error(comparator, quarter, planted(quarter, error))) > 2 * TRANSIENT_TOLERANCE_V


# the committed sizing

@pytest.fixture(scope="module")
def fresh_report():
    return analysis.analyse(PRIMITIVES, extracted=ROOT / "build" / "extracted")


def test_descriptions_hold_the_sizing(fresh_report):
    assert analysis.differences(fresh_report) == []


def test_a_description_off_the_sizing_is_named(fresh_report):
    held = dict(fresh_report.descriptions)
    cell = held["inverter_neuron0"]
    wider = dataclasses.replace(cell.pmos, w=round(cell.pmos.w + 0.01, 6))
    held["inverter_neuron0"] = dataclasses.replace(cell, pmos=wider)
    stale = analysis.differences(dataclasses.replace(fresh_report, descriptions=held))
    assert len(stale) == 1 and "inverter_neuron0.py: pmos" in stale[0]


def test_reset_switch_is_the_analysed_pmos():
    assert load(PRIMITIVES / "reset_switch_p.py").pmos == analysis.RESET_PMOS


def test_neuron_reset_switch_is_the_analysed_nmos():
    assert load(PRIMITIVES / "reset_switch_n.py").nmos == analysis.RESET_NMOS


def test_every_transient_check_is_within_tolerance(fresh_report):
    assert fresh_report.transient
    for (stage, k), error in fresh_report.transient.items():
        assert abs(error) <= TRANSIENT_TOLERANCE_V, f"{stage} t{k}: {error * 1e3:+.2f} mV"


NUMBER = re.compile(r"[-+]?\d+\.\d+")


def test_committed_report_matches_a_fresh_run(fresh_report):
    committed = (ROOT / analysis.REPORT).read_text().split("\n")
    fresh = analysis.format_report(fresh_report, "first line").split("\n")
    assert committed[0].startswith(f".. Generated by `{analysis.REPORT_COMMAND}` at commit ")
    assert len(committed) == len(fresh)
    # numbers may differ in their last printed digit between machines
    for number, (old, new) in enumerate(zip(committed[1:], fresh[1:]), start=2):
        assert NUMBER.sub("#", old) == NUMBER.sub("#", new), f"line {number}"
        for a, b in zip(NUMBER.findall(old), NUMBER.findall(new)):
            digits = len(a.split(".")[1])
            assert abs(float(a) - float(b)) <= 2.5 * 10 ** -digits, f"line {number}: {a} against {b}"
