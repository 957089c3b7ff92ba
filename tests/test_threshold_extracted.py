"""stage_threshold on the extracted stages at tt, against the floating-gate model at their extracted wiring."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dendrite import analysis, load
from dendrite.analysis import TT, stage_wiring

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "stage_threshold.sp"
POST = ROOT / "benches" / "stage_threshold.py"
NEURON_DECK = ROOT / "benches" / "neuron_threshold.sp"
NEURON_POST = ROOT / "benches" / "neuron_threshold.py"
EXTRACTED = ROOT / "build" / "extracted"
COMPARATOR = ROOT / "cells" / "primitives" / "inverter_comparator.py"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# the model's square law and its charge sweep against a real refresh of the extracted stage
THRESHOLD_TOLERANCE_MV = 5.0
# the release step is a few hundred microvolts, so its size is held to a third of the model's
RELEASE_TOLERANCE = 1 / 3

STAGES = [("quarter", "t2"), ("three_quarter", "t6")]


def run_at_tt(folder: Path, deck: Path, post: Path, stages: list[str]) -> dict[str, float]:
    """One run of a threshold bench at tt on the extracted blocks, as signoff runs it, and its post script."""
    includes = []
    for name in stages:
        block = analysis.stage(name).block
        netlist = EXTRACTED / f"{block}.spice"
        if not netlist.is_file():
            pytest.fail(f"no {netlist}: run make extracted first")
        includes.append(f".include {netlist}")

    body = deck.read_text().split("\n", 1)[1]
    header = analysis.deck(f"{deck.stem} at tt on the extracted stages", TT, [], [], cap="typ")
    header = header[:header.index(".control")]
    analysis.simulate(header + "\n".join(includes) + "\n" + body, keep=folder)

    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(post)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_at_tt(tmp_path_factory.mktemp("stage_threshold"), DECK, POST, [name for name, _ in STAGES])


@pytest.fixture(scope="module")
def models():
    comparator = load(COMPARATOR)
    vm = analysis.swept_vm(comparator)
    found = {}
    for name, _ in STAGES:
        stage = analysis.stage(name)
        found[name] = analysis.gate_model(stage, comparator, vm, TT, stage_wiring(stage, EXTRACTED))
    return found


@pytest.mark.parametrize("name, prefix", STAGES)
def test_bench_threshold_against_the_model(bench, models, name, prefix):
    # The bench decides where OUT falls through VDD/2, a few millivolts of gate above the VM at which
    # the report sizes, so the model is read at that gate voltage here.
    model = models[name]
    decided = analysis.swept_input_at(load(COMPARATOR), TT.vdd / 2)
    predicted = model.threshold(model.stage.steps[0], decided)
    assert bench[f"{prefix}_mv"] == pytest.approx(1000 * predicted, abs=THRESHOLD_TOLERANCE_MV)


@pytest.mark.parametrize("name, prefix", STAGES)
def test_release_step_against_the_model(bench, models, name, prefix):
    # the pmos reset's gate rises as it opens and couples the parked gate up
    model = models[name]
    assert model.release > 0
    assert bench[f"{prefix}_release_mv"] > 0
    assert bench[f"{prefix}_release_mv"] == pytest.approx(1000 * model.release, rel=RELEASE_TOLERANCE)


# the report's parts of an extracted gate, against hand formulas on the same model

@pytest.fixture(scope="module")
def quarter_gate(models):
    from dendrite.analysis.report import extracted_gate

    model = models["quarter"]
    return model, extracted_gate(model.stage, load(COMPARATOR), model.vm, model.wiring, EXTRACTED)


def test_output_coupling_by_hand(quarter_gate):
    # OUT sits at ground in refresh and at the gate at the threshold, so it holds Co (VDD + release) of charge
    model, gate = quarter_gate
    co = dict(model.wiring)["output"]
    expected = -co * (TT.vdd + model.release) / model.input_capacitance
    assert gate.moving["output"] == pytest.approx(expected, rel=0.1)


def test_cap_corner_remainder_by_hand(quarter_gate):
    # Vth = VM - (C (VDD - VM) + X) / (2C + Cw): X is what does not scale with the unit C
    model, gate = quarter_gate
    step = model.stage.steps[0]
    unit, wired = model.unit, model.input_capacitance - 2 * model.unit
    fixed = (model.vm - model.threshold(step)) * model.input_capacitance - unit * (TT.vdd - model.vm)
    for cap, moved in gate.remainder.items():
        scaled = analysis.release_step(model.stage, load(COMPARATOR), TT, model.wiring, cap).unit
        by_hand = model.vm - (scaled * (TT.vdd - model.vm) + fixed) / (2 * scaled + wired) - model.threshold(step)
        assert moved == pytest.approx(by_hand, rel=0.15), cap
    assert gate.remainder["bcs"] < 0 < gate.remainder["wcs"]


@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as miss:adc3:cap_corner_remainder: the "
                                       "parasitic that does not scale with the units moves t2 and t6 by up to "
                                       "0.037 LSB at the MIM corners, over the 0.03 LSB held for it")
def test_cap_corner_remainder_is_small(quarter_gate, models):
    from dendrite.analysis.report import SMALL_LSB, LSB_V, extracted_gate

    moved = [quarter_gate[1].remainder]
    model = models["three_quarter"]
    moved.append(extracted_gate(model.stage, load(COMPARATOR), model.vm, model.wiring, EXTRACTED).remainder)
    worst = max(abs(value) for remainder in moved for value in remainder.values())
    assert worst / LSB_V < SMALL_LSB


def test_couplings_to_moving_nets_are_small(quarter_gate, models):
    from dendrite.analysis.report import SMALL_LSB, LSB_V, extracted_gate

    model = models["three_quarter"]
    gates = [quarter_gate[1], extracted_gate(model.stage, load(COMPARATOR), model.vm, model.wiring, EXTRACTED)]
    for gate in gates:
        for net, moved in gate.moving.items():
            if net not in ("vin_up", "reference"):
                assert abs(moved) / LSB_V < SMALL_LSB, (gate.stage.name, net)


# a Neuron's parts on the hand-written block, with ngspice's gate charge and release step

CASES = ROOT / "tests" / "cases" / "extracted"


@pytest.fixture(scope="module")
def neuron1_gate():
    from dendrite.analysis.report import extracted_gate

    stage = analysis.stage("neuron1")
    cell = load(ROOT / "cells" / "primitives" / "inverter_neuron1.py")
    vm = analysis.swept_vm(cell)
    wiring = stage_wiring(stage, CASES)
    return analysis.gate_model(stage, cell, vm, TT, wiring), extracted_gate(stage, cell, vm, wiring, CASES)


def test_neuron1_couplings_by_hand(neuron1_gate):
    # Cc dV / C_in, dV the net's swing against the gate's from the release to the threshold: OUT falls
    # from VDD to VM with the gate, V12B rises to VDD at t2 and stays at ground at t6
    model, gate = neuron1_gate
    vm, c_in = model.vm, model.input_capacitance
    wiring = dict(model.wiring)
    assert gate.moving_steps["output"][2] == pytest.approx(wiring["output"] * TT.vdd / c_in, rel=0.1)
    assert gate.moving_steps["v12b"][2] == pytest.approx(-wiring["v12b"] * (TT.vdd - vm) / c_in, rel=0.1)
    assert gate.moving_steps["v12b"][6] == pytest.approx(wiring["v12b"] * vm / c_in, rel=0.1)


def test_neuron1_cap_corner_remainder_by_hand(neuron1_gate):
    # Vth = (VM (3C + X) - C V12B) / 2C with X what does not scale with the unit C, once the wiring to
    # VIN_DOWN and V12B is put with the units it lies beside
    model, gate = neuron1_gate
    wired = dict(model.wiring)
    ca, cb = wired["vin_down"], wired["v12b"]
    for k, v12b in ((2, TT.vdd), (6, 0.0)):
        step = next(step for step in model.stage.steps if step.k == k)
        typical = model.threshold(step)
        fixed = typical * (2 * model.unit + ca) - model.vm * (3 * model.unit + ca + cb) + (model.unit + cb) * v12b
        for cap, moved in gate.remainder_steps.items():
            unit = analysis.release_step(model.stage, load(ROOT / "cells" / "primitives" / "inverter_neuron1.py"),
                                         TT, model.wiring, cap).unit
            by_hand = (model.vm * (3 * unit + ca + cb) - (unit + cb) * v12b + fixed) / (2 * unit + ca) - typical
            assert moved[k] == pytest.approx(by_hand, rel=0.15), (cap, k)


# the Neurons' extracted blocks, at every step

NEURONS = ["neuron1", "neuron0"]


@pytest.fixture(scope="module", params=NEURONS)
def neuron_gate(request):
    from dendrite.analysis.report import extracted_gate

    stage = analysis.stage(request.param)
    cell = load(ROOT / "cells" / "primitives" / f"{stage.cell}.py")
    return extracted_gate(stage, cell, analysis.swept_vm(cell), stage_wiring(stage, EXTRACTED), EXTRACTED)


def test_neuron_couplings_to_moving_nets_are_small(neuron_gate):
    from dendrite.analysis.report import SMALL_LSB, LSB_V

    for net, figures in neuron_gate.moving_steps.items():
        if net == "vin_down":
            continue
        for k, moved in figures.items():
            assert abs(moved) / LSB_V < SMALL_LSB, (neuron_gate.stage.name, net, k)


@pytest.mark.parametrize("name", [
    pytest.param("neuron1", marks=pytest.mark.xfail(
        strict=True, reason="listed in signoff/pending as miss:adc3:neuron1_cap_corner_remainder")),
    "neuron0",
])
def test_neuron_cap_corner_remainder_is_small(name):
    from dendrite.analysis.report import SMALL_LSB, LSB_V, extracted_gate

    stage = analysis.stage(name)
    cell = load(ROOT / "cells" / "primitives" / f"{stage.cell}.py")
    gate = extracted_gate(stage, cell, analysis.swept_vm(cell), stage_wiring(stage, EXTRACTED), EXTRACTED)
    for cap, figures in gate.remainder_steps.items():
        for k, moved in figures.items():
            assert abs(moved) / LSB_V < SMALL_LSB, (name, cap, k, moved)


# neuron_threshold on the extracted Neurons at tt, against the model at their extracted wiring

NEURON_STEPS = [("neuron1", 2), ("neuron1", 6), ("neuron0", 1), ("neuron0", 7)]


@pytest.fixture(scope="module")
def neuron_bench(tmp_path_factory):
    return run_at_tt(tmp_path_factory.mktemp("neuron_threshold"), NEURON_DECK, NEURON_POST,
                     ["neuron1", "neuron0", "quarter", "three_quarter"])


@pytest.fixture(scope="module")
def neuron_models():
    found = {}
    for name in NEURONS:
        stage = analysis.stage(name)
        cell = load(ROOT / "cells" / "primitives" / f"{stage.cell}.py")
        found[name] = analysis.gate_model(stage, cell, analysis.swept_vm(cell), TT, stage_wiring(stage, EXTRACTED))
    return found


@pytest.mark.parametrize("name, k", NEURON_STEPS)
def test_neuron_bench_threshold_against_the_model(neuron_bench, neuron_models, name, k):
    # read at the gate voltage where the output falls through VDD/2, which the bench decides on
    model = neuron_models[name]
    step = next(step for step in model.stage.steps if step.k == k)
    cell = load(ROOT / "cells" / "primitives" / f"{model.stage.cell}.py")
    predicted = model.threshold(step, analysis.swept_input_at(cell, TT.vdd / 2))
    assert neuron_bench[f"{name}_t{k}_mv"] == pytest.approx(1000 * predicted, abs=THRESHOLD_TOLERANCE_MV)


@pytest.mark.parametrize("name", NEURONS)
def test_neuron_release_step_against_the_model(neuron_bench, neuron_models, name):
    # the nmos reset's gate falls as it opens and couples the parked gate down
    model = neuron_models[name]
    assert model.release < 0
    assert neuron_bench[f"{name}_release_mv"] < 0
    assert neuron_bench[f"{name}_release_mv"] == pytest.approx(1000 * model.release, rel=RELEASE_TOLERANCE)


def test_neuron_bench_holds_the_inverter_stages_as_their_own_bench(bench, neuron_bench):
    # the same stages and phases in both decks, so the distances sit on the inverters' own thresholds
    assert neuron_bench["quarter_t2_mv"] == pytest.approx(bench["t2_mv"], abs=0.05)
    assert neuron_bench["three_quarter_t6_mv"] == pytest.approx(bench["t6_mv"], abs=0.05)
    assert neuron_bench["t2_distance_mv"] == pytest.approx(neuron_bench["neuron1_t2_mv"] - bench["t2_mv"], abs=0.05)
