from pathlib import Path

import pytest

from dendrite import analysis
from dendrite.analysis import (ChargeCurve, ExtractionError, GateModel, array_own, floating_gate, read_extracted,
                               stage_own, stage_wiring)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
QUARTER = (CASES / "quarter_inverter.spice").read_text()
VDD = 1.2
UNIT = 50e-15


def written(tmp_path, text: str, name: str = "quarter_inverter") -> Path:
    (tmp_path / f"{name}.spice").write_text(text)
    return tmp_path


# the reader

def test_gate_wiring_by_net():
    extracted = read_extracted(CASES / "quarter_inverter.spice", "quarter_inverter")
    wiring = extracted.wiring("GATE")
    assert wiring == pytest.approx({"OUT": 0.1e-15, "RESETB": 0.02e-15, "VDD": 1.2e-15, "VIN_UP": 1.5e-15,
                                    "VSS": 6.5e-15})
    assert extracted.unit_count("GATE", 5.8) == {"VDD": 1, "VIN_UP": 2}
    assert extracted.transistors_on("gate") == 3


def test_stage_wiring_in_the_model_names():
    wiring = stage_wiring(analysis.stage("quarter"), CASES)
    assert [net for net, _ in wiring] == ["vin_up", "vdd", "vss", "output", "reset"]
    assert dict(wiring) == pytest.approx({"vin_up": 1.5e-15, "vdd": 1.2e-15, "vss": 6.5e-15, "output": 0.1e-15,
                                          "reset": 0.02e-15})


def test_array_own_counts_its_substrate_as_vss():
    assert array_own(folder=CASES) == pytest.approx({"A": 1.4e-15, "B": 0.6e-15, "VSS": 4.0e-15})


@pytest.mark.parametrize("old, new, words", [
    ("Cw3 VDD gate 1.2e-15", "Cw3 VDD gate 1.2q", "not a value"),
    ("Cw3 VDD gate 1.2e-15", "Cw3 VDD gate", "two nets and a value"),
    ("Cw3 VDD gate 1.2e-15", "L1 VDD gate 1n", "does not know"),
    ("Cw3 VDD gate 1.2e-15", "R1 VDD gate 1k", "substrate's tie"),
    ("X2 gate VDD cap_cmim l=5.8u w=5.8u", "X2 gate VDD cap_rfcmim l=5.8u w=5.8u", "does not know"),
    ("X2 gate VDD cap_cmim l=5.8u w=5.8u", "X2 gate VDD cap_cmim l=5.8u", "w and l"),
    ("X2 gate VDD cap_cmim l=5.8u w=5.8u", "X2 gate VDD cap_cmim l=5.8u w=5.8x", "not a value"),
    ("X2 gate VDD cap_cmim l=5.8u w=5.8u", "X2 gate VDD cap_cmim l=5.8u w5.8u", "not a parameter"),
    ("X5 VSS gate OUT VSS sg13_lv_nmos", "X5 VSS gate OUT sg13_lv_nmos", "four nets"),
    (".ends quarter_inverter", "", "no .ends"),
    (".ends quarter_inverter", ".ends quarter_inverter\nCw9 OUT VSS 1f", "after .ends"),
    (".subckt quarter_inverter", ".subckt three_quarter_inverter", "not quarter_inverter"),
    ("Cw7 VDD VSS 9e-15", "Cw7 VDD VSS 9e-15\n.subckt quarter_inverter A", "second .subckt"),
    ("Cw5 VSS gate 6e-15", "Cw5 VSS GATE 6e-15", "differ only in case"),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    assert old in QUARTER
    folder = written(tmp_path, QUARTER.replace(old, new))
    with pytest.raises(ExtractionError, match=words):
        read_extracted(folder / "quarter_inverter.spice", "quarter_inverter")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        read_extracted(tmp_path / "quarter_inverter.spice", "quarter_inverter")
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        stage_wiring(analysis.stage("quarter"), tmp_path)


def test_empty_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no .subckt"):
        read_extracted(written(tmp_path, "* nothing\n") / "quarter_inverter.spice", "quarter_inverter")


def test_unknown_net_fails():
    extracted = read_extracted(CASES / "quarter_inverter.spice", "quarter_inverter")
    with pytest.raises(ExtractionError, match="no net"):
        extracted.wiring("REFERENCE")


@pytest.mark.parametrize("old, new, words", [
    # one unit fewer, one more, and one moved from the input to VDD
    ("X6 VIN_UP gate cap_cmim l=5.8u w=5.8u\n", "", "units"),
    ("X0 VSS VSS cap_cmim", "X0 gate VSS cap_cmim", "units"),
    ("X6 VIN_UP gate cap_cmim", "X6 VDD gate cap_cmim", "units"),
    ("X2 gate VDD cap_cmim l=5.8u w=5.8u", "X2 gate VDD cap_cmim l=5.9u w=5.9u", "not 5.8 um square"),
    ("X3 gate RESETB VDD VDD", "X3 VDD RESETB VDD VDD", "2 transistors"),
    ("Cw0 OUT RESETB 6e-17", "Cw0 OUT RESETB 6e-17\nCw9 gate a_12_30# 1e-17", "does not name"),
])
def test_stage_unlike_its_model_fails(tmp_path, old, new, words):
    assert old in QUARTER
    folder = written(tmp_path, QUARTER.replace(old, new))
    with pytest.raises(ExtractionError, match=words):
        stage_wiring(analysis.stage("quarter"), folder)


def test_a_stage_without_a_block_fails():
    with pytest.raises(ExtractionError, match="not laid out"):
        stage_wiring(analysis.stage("half"), CASES)
    with pytest.raises(ExtractionError, match="names no array"):
        stage_own(analysis.stage("half"), CASES)


# the model with wiring to nets other than ground, against hand formulas

def model(name, vm, wiring):
    none = ChargeCurve.none(VDD)
    return GateModel(analysis.stage(name), VDD, vm, UNIT, tuple(wiring), none, none, 0.0)


@pytest.mark.parametrize("input_f, ground_f", [(1.5e-15, 6e-15), (6e-15, 1.5e-15)])
def test_input_wiring_adds_to_the_input_weight(input_f, ground_f):
    # (2C + Cw)(VM - Vin) + C (VM - VDD) + Cp VM = Cp VDD
    quarter = model("quarter", 0.62, [("vin_up", input_f), ("vss", ground_f)])
    expected = 0.62 - (UNIT + ground_f) * (VDD - 0.62) / (2 * UNIT + input_f)
    assert quarter.threshold(quarter.stage.steps[0]) == pytest.approx(expected, abs=1e-9)


def test_output_wiring_holds_its_refresh_charge():
    # the output sits at ground in refresh and at VM with the gate at the threshold:
    # 2C (VM - Vin) + C (VM - VDD) = Co VDD
    co = 2e-15
    quarter = model("quarter", 0.62, [("output", co)])
    expected = 0.62 - (UNIT * (VDD - 0.62) + co * VDD) / (2 * UNIT)
    assert quarter.threshold(quarter.stage.steps[0]) == pytest.approx(expected, abs=1e-9)


def test_sample_wiring_of_the_three_quarter_stage():
    # SAMPLE is low in refresh and high in evaluation: 2C (VM - Vin) + C VM + Cs (VM - VDD) = Cs VDD
    cs = 3e-15
    three = model("three_quarter", 0.6, [("sample", cs)])
    expected = (3 * UNIT * 0.6 + cs * (0.6 - 2 * VDD)) / (2 * UNIT)
    assert three.threshold(three.stage.steps[0]) == pytest.approx(expected, abs=1e-9)


def test_reset_and_rail_wiring_enter_as_fixed_parasitic():
    # RESETB sits at its off level once the charge is held, so it loads the gate as VDD does
    step = analysis.stage("quarter").steps[0]
    to_reset = model("quarter", 0.62, [("reset", 4e-15)]).threshold(step)
    to_vdd = model("quarter", 0.62, [("vdd", 4e-15)]).threshold(step)
    to_ground = model("quarter", 0.62, [("vss", 4e-15)]).threshold(step)
    assert to_reset == pytest.approx(to_vdd, abs=1e-12) == pytest.approx(to_ground, abs=1e-12)


@pytest.mark.parametrize("name, net", [("quarter", "sample"), ("quarter", "a_12_30#"), ("neuron1", "sample")])
def test_wiring_to_a_net_the_stage_lacks_fails(name, net):
    stage = analysis.stage(name)
    with pytest.raises(analysis.AnalysisError):
        floating_gate.check_wiring(stage, ((net, 1e-15),))


def test_negative_wiring_fails():
    with pytest.raises(analysis.AnalysisError):
        floating_gate.check_wiring(analysis.stage("quarter"), (("vss", -1e-15),))


# the Neurons' blocks

NEURON1 = (CASES / "neuron1.spice").read_text()
NEURON0 = (CASES / "neuron0.spice").read_text()


def test_neuron1_wiring_in_the_model_names():
    # VSS has two capacitors on the gate, 5 and 1.5 fF; the gate's capacitor to itself is dropped
    wiring = stage_wiring(analysis.stage("neuron1"), CASES)
    assert [net for net, _ in wiring] == ["vin_down", "v12b", "vdd", "vss", "output", "reset"]
    assert dict(wiring) == pytest.approx({"vin_down": 1.5e-15, "v12b": 0.75e-15, "vdd": 0.4e-15, "vss": 6.5e-15,
                                          "output": 0.12e-15, "reset": 0.03e-15})


def test_neuron0_wiring_in_the_model_names():
    # VSS: 7 + 2.5 fF; OUT's capacitor to VSS and VIN_DOWN's to V14B are not on the gate
    wiring = stage_wiring(analysis.stage("neuron0"), CASES)
    assert [net for net, _ in wiring] == ["vin_down", "v14b", "v12b", "v34b", "vdd", "vss", "output", "reset"]
    assert dict(wiring) == pytest.approx({"vin_down": 2.7e-15, "v14b": 0.8e-15, "v12b": 0.65e-15, "v34b": 0.66e-15,
                                          "vdd": 0.3e-15, "vss": 9.5e-15, "output": 0.13e-15, "reset": 0.04e-15})


def test_units_of_each_stage_by_model_net():
    assert analysis.stage("quarter").unit_nets() == {"vin_up": 2, "vdd": 1}
    assert analysis.stage("three_quarter").unit_nets() == {"vin_up": 2, "reference": 1}
    assert analysis.stage("neuron1").unit_nets() == {"vin_down": 2, "v12b": 1}
    assert analysis.stage("neuron0").unit_nets() == {"vin_down": 4, "v14b": 1, "v12b": 1, "v34b": 1}


def test_array_terminals_unlike_the_couplings_fail():
    import dataclasses

    short = dataclasses.replace(analysis.stage("neuron0"), array_nets=(("A", "vin_down"), ("B", "v14b"), ("VSS", "vss")))
    with pytest.raises(analysis.AnalysisError, match="2 unit terminals"):
        short.unit_nets()


def test_garbled_neuron_netlist_fails():
    with pytest.raises(ExtractionError, match="two nets and a value"):
        stage_wiring(analysis.stage("neuron1"), CASES / "garbled")


def test_neuron_gate_with_the_wrong_units_fails():
    # seven units, four on VIN_DOWN, but V14B's unit is on V12B
    with pytest.raises(ExtractionError, match="not 4 on VIN_DOWN, 1 on V14B, 1 on V12B, 1 on V34B"):
        stage_wiring(analysis.stage("neuron0"), CASES / "wrong_units")


@pytest.mark.parametrize("name, old, new, words", [
    ("neuron1", "X2 GATE V12B cap_cmim", "X2 GATE OUT cap_cmim", "units"),
    ("neuron1", "X2 GATE V12B cap_cmim", "X2 GATE VIN_DOWN cap_cmim", "units"),
    ("neuron1", "X7 VSS VSS cap_cmim", "X7 GATE V12B cap_cmim", "units"),
    ("neuron1", "X3 GATE RESET VSS VSS", "X3 VSS RESET VSS VSS", "2 transistors"),
    ("neuron1", "Cw8 VDD VSS 9e-15", "Cw8 VDD VSS 9e-15\nCw11 GATE V14B 1e-16", "does not name"),
    ("neuron0", "X7 gate V34B cap_cmim", "X7 gate V14B cap_cmim", "units"),
    ("neuron0", "X1 gate VIN_DOWN cap_cmim", "X1 gate VSS cap_cmim", "units"),
    ("neuron0", "Cw9 VIN_DOWN V14B 3e-15", "Cw9 VIN_DOWN V14B 3e-15\nCw11 gate a_40_12# 2e-17", "does not name"),
])
def test_neuron_unlike_its_model_fails(tmp_path, name, old, new, words):
    text = {"neuron1": NEURON1, "neuron0": NEURON0}[name]
    assert old in text
    folder = written(tmp_path, text.replace(old, new), name)
    with pytest.raises(ExtractionError, match=words):
        stage_wiring(analysis.stage(name), folder)


def test_array_own_in_each_stage_by_model_net():
    assert stage_own(analysis.stage("quarter"), CASES) == pytest.approx({"vin_up": 1.4e-15, "vdd": 0.6e-15,
                                                                        "vss": 4.0e-15})
    assert stage_own(analysis.stage("three_quarter"), CASES) == pytest.approx({"vin_up": 1.4e-15,
                                                                              "reference": 0.6e-15, "vss": 4.0e-15})
    assert stage_own(analysis.stage("neuron1"), CASES) == pytest.approx({"vin_down": 1.4e-15, "v12b": 0.6e-15,
                                                                        "vss": 4.0e-15})
    # TOP to VSS 5.7 fF and to the substrate 2.1 fF; A to B is not on TOP
    assert stage_own(analysis.stage("neuron0"), CASES) == pytest.approx(
        {"vin_down": 2.6e-15, "v14b": 0.75e-15, "v12b": 0.64e-15, "v34b": 0.64e-15, "vss": 7.8e-15})


def test_array_terminal_the_stage_does_not_name_fails(tmp_path):
    text = (CASES / "cmim_array_4_1_1_1.spice").read_text()
    folder = written(tmp_path, text.replace("Cw3 D TOP", "Cw3 E TOP"), "cmim_array_4_1_1_1")
    with pytest.raises(ExtractionError, match="top-plate wiring to E"):
        stage_own(analysis.stage("neuron0"), folder)


def test_missing_array_netlist_fails(tmp_path):
    with pytest.raises(ExtractionError, match="no extracted netlist"):
        stage_own(analysis.stage("neuron0"), tmp_path)


# the report's parts of a Neuron gate, on the linear model: units only, no gate charge and no release

SCALE = {None: 1.0, "bcs": 0.9, "wcs": 1.1}


def linear(stage, cell, vm, corner=analysis.TT, wiring=(), unit_cap=None):
    none = ChargeCurve.none(VDD)
    return GateModel(stage, VDD, vm, UNIT * SCALE[unit_cap], tuple(wiring), none, none, 0.0)


def neuron_gate(name, vm):
    from dendrite.analysis.report import extracted_gate

    stage = analysis.stage(name)
    return extracted_gate(stage, None, vm, stage_wiring(stage, CASES), CASES, model=linear)


def test_neuron1_parts_by_hand():
    gate = neuron_gate("neuron1", 0.55)
    assert gate.own == pytest.approx({"vin_down": 1.4e-15, "v12b": 0.6e-15, "vss": 4.0e-15})
    assert gate.route == pytest.approx({"vin_down": 0.1e-15, "v12b": 0.15e-15, "vdd": 0.4e-15, "vss": 2.5e-15,
                                        "output": 0.12e-15, "reset": 0.03e-15})
    assert gate.gate == gate.switch == 0.0
    from dendrite.analysis.report import fixed_part

    # VSS, VDD, OUT and RESET, without VIN_DOWN and V12B, which carry the units
    assert fixed_part(gate) == pytest.approx((6.5 + 0.4 + 0.12 + 0.03) * 1e-15)


def test_neuron0_fixed_part_leaves_out_every_unit_net():
    from dendrite.analysis.report import fixed_part

    gate = neuron_gate("neuron0", 0.6)
    assert gate.route["v34b"] == pytest.approx(0.02e-15)
    assert fixed_part(gate) == pytest.approx((9.5 + 0.3 + 0.13 + 0.04) * 1e-15)


@pytest.mark.parametrize("vm, worst", [(0.55, 2), (0.65, 6)])
def test_neuron1_coupling_to_v12b_by_hand(vm, worst):
    # a coupling Cc whose net swings by dV against the gate moves the threshold by Cc dV / C_in: V12B
    # rises to VDD at t2 while the gate reaches VM, and stays at ground at t6
    gate = neuron_gate("neuron1", vm)
    c_in = 2 * UNIT + 1.5e-15
    cc = 0.75e-15
    assert gate.moving_steps["v12b"] == pytest.approx({2: -cc * (VDD - vm) / c_in, 6: cc * vm / c_in}, rel=1e-9)
    assert gate.moving["v12b"] == gate.moving_steps["v12b"][worst]


def test_neuron1_output_and_reset_by_hand():
    # OUT falls from VDD to the gate's level, RESET stays at ground like the parked gate
    gate = neuron_gate("neuron1", 0.55)
    c_in = 2 * UNIT + 1.5e-15
    assert gate.moving_steps["output"] == pytest.approx({2: 0.12e-15 * VDD / c_in, 6: 0.12e-15 * VDD / c_in},
                                                        rel=1e-9)
    assert gate.moving_steps["reset"] == pytest.approx({2: 0.03e-15 * 0.55 / c_in, 6: 0.03e-15 * 0.55 / c_in},
                                                       rel=1e-9)


def test_neuron0_regenerated_inputs_by_hand():
    # V14B is high at t1 only, V34B at t1, t3 and t5
    gate = neuron_gate("neuron0", 0.6)
    c_in = 4 * UNIT + 2.7e-15
    high, low = lambda cc: -cc * (VDD - 0.6) / c_in, lambda cc: cc * 0.6 / c_in
    assert gate.moving_steps["v14b"] == pytest.approx({1: high(0.8e-15), 3: low(0.8e-15), 5: low(0.8e-15),
                                                       7: low(0.8e-15)}, rel=1e-9)
    assert gate.moving_steps["v34b"] == pytest.approx({1: high(0.66e-15), 3: high(0.66e-15), 5: high(0.66e-15),
                                                       7: low(0.66e-15)}, rel=1e-9)
    assert set(gate.moving_steps) == {"vin_down", "v14b", "v12b", "v34b", "output", "reset"}


def neuron1_threshold(unit, vm, v12b):
    """Charge on the gate: 2C (VM - Vin) + (C + Cb)(VM - V12B) + Ca (VM - Vin) + Cp VM + Cd (VM - VDD) = -(Co + Cd) VDD."""
    ca, cb, cd, co, cp = 1.5e-15, 0.75e-15, 0.4e-15, 0.12e-15, 6.5e-15 + 0.03e-15
    return ((3 * unit + ca + cb + cd + cp) * vm - (unit + cb) * v12b + co * VDD) / (2 * unit + ca)


def test_neuron1_input_wiring_and_cap_corners_by_hand():
    gate = neuron_gate("neuron1", 0.55)
    for k, v12b in ((2, VDD), (6, 0.0)):
        typical = neuron1_threshold(UNIT, 0.55, v12b)
        without = ((3 * UNIT + 0.75e-15 + 0.4e-15 + 6.53e-15) * 0.55 - (UNIT + 0.75e-15) * v12b
                   + 0.12e-15 * VDD) / (2 * UNIT)
        assert gate.moving_steps["vin_down"][k] == pytest.approx(typical - without, rel=1e-9)
        for cap in ("bcs", "wcs"):
            expected = neuron1_threshold(UNIT * SCALE[cap], 0.55, v12b) - typical
            assert gate.remainder_steps[cap][k] == pytest.approx(expected, rel=1e-9)
    # the input's wiring pulls both steps toward VM, so its figure differs between them
    assert gate.moving_steps["vin_down"][2] > 0 > gate.moving_steps["vin_down"][6]


@pytest.mark.parametrize("figures, expected", [
    ({2: -0.002, 6: 0.001}, -0.002),
    ({2: 0.001, 6: -0.002}, -0.002),
    ({1: 0.003, 3: -0.001, 5: 0.0, 7: -0.002}, 0.003),
    ({1: -0.002, 3: 0.0, 5: -0.001, 7: 0.003}, 0.003),
])
def test_worst_step_keeps_its_sign_in_either_order(figures, expected):
    from dendrite.analysis.report import ExtractedGate

    gate = ExtractedGate(analysis.stage("neuron0"), (), {}, {}, 0.0, 0.0, {"v12b": figures}, {"bcs": figures})
    assert gate.moving == {"v12b": expected}
    assert gate.remainder == {"bcs": expected}


def test_which_couplings_are_sized_in():
    from dendrite.analysis.report import sized_in

    assert sized_in(analysis.stage("quarter"), "vin_up")
    assert sized_in(analysis.stage("three_quarter"), "reference")
    assert sized_in(analysis.stage("neuron1"), "vin_down")
    for name, net in (("neuron1", "v12b"), ("neuron0", "v14b"), ("neuron0", "v34b"), ("neuron1", "output"),
                      ("quarter", "reset"), ("three_quarter", "sample")):
        assert not sized_in(analysis.stage(name), net), (name, net)


def test_report_rows_of_the_neuron_gates():
    from types import SimpleNamespace

    from dendrite.analysis.report import extracted_section
    from dendrite.analysis.sizing import StageResult

    gates = [neuron_gate("neuron1", 0.55), neuron_gate("neuron0", 0.6)]
    by_stage = {}
    for gate, vm in zip(gates, (0.55, 0.6)):
        model = linear(gate.stage, None, vm, wiring=gate.wiring)
        thresholds = {step.k: model.threshold(step) for step in gate.stage.steps}
        by_stage[gate.stage.name] = StageResult(gate.stage, model, vm, thresholds)
    text = "\n".join(extracted_section(SimpleNamespace(gates=gates), by_stage))
    assert "``cmim_array_4_1_1_1``" in text and "     - V34B\n" in text
    # V12B of Neuron.1: 0.75 fF moves t2 by -0.75 fF x 0.65 V / 101.5 fF, -4.8 mV, and is held to the limit
    assert "     - coupling to V12B\n     - 0.750\n     - t2\n     - -4.80\n     - -0.0320\n     - over" in text
    assert "     - coupling to VIN_DOWN\n     - 1.500\n" in text and "sized in" in text
    assert "over the steps of Neuron.1" in text and "over the steps of Neuron.0" in text
    # Neuron.0's steps are apart by (C + Cj) VDD / (4C + Ca) for the regenerated input j that falls between them
    apart = [(UNIT + cj) * VDD / (4 * UNIT + 2.7e-15) - VDD / 4 for cj in (0.8e-15, 0.65e-15, 0.66e-15)]
    errors = [0.0, apart[0], apart[0] + apart[1], sum(apart)]
    spread = max(errors) - min(errors)
    assert f"{spread * 1e3:.2f} mV ({spread / 0.15:.4f} LSB) for Neuron.0." in text
    assert "Over the limit: the coupling to V12B of Neuron.1" in text


@pytest.mark.parametrize("volts, expected", [(0.00449, "under"), (0.00451, "over"), (-0.00449, "under"),
                                             (-0.00451, "over")])
def test_limit_of_what_the_sizing_cant_take_out(volts, expected):
    # 0.03 LSB of 150 mV is 4.5 mV
    from dendrite.analysis.report import verdict

    assert verdict(volts) == expected
