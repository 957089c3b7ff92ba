from pathlib import Path

import pytest

from dendrite import analysis
from dendrite.analysis import (ChargeCurve, ExtractionError, GateModel, array_own, floating_gate, read_extracted,
                               stage_wiring)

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
        stage_wiring(analysis.stage("neuron1"), CASES)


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
