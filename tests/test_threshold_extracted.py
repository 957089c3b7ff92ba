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
EXTRACTED = ROOT / "build" / "extracted"
COMPARATOR = ROOT / "cells" / "primitives" / "inverter_comparator.py"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# the model's square law and its charge sweep against a real refresh of the extracted stage
THRESHOLD_TOLERANCE_MV = 5.0
# the release step is a few hundred microvolts, so its size is held to a third of the model's
RELEASE_TOLERANCE = 1 / 3

STAGES = [("quarter", "t2"), ("three_quarter", "t6")]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """One run of the bench at tt on the extracted blocks, as signoff runs it."""
    includes = []
    for name, _ in STAGES:
        block = analysis.stage(name).block
        netlist = EXTRACTED / f"{block}.spice"
        if not netlist.is_file():
            pytest.fail(f"no {netlist}: run make extracted first")
        includes.append(f".include {netlist}")

    folder = tmp_path_factory.mktemp("stage_threshold")
    body = DECK.read_text().split("\n", 1)[1]
    header = analysis.deck("stage_threshold at tt on the extracted stages", TT, [], [], cap="typ")
    header = header[:header.index(".control")]
    analysis.simulate(header + "\n".join(includes) + "\n" + body, keep=folder)

    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in FIGURE.findall(done.stdout)}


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
    model = models[name]
    predicted = model.threshold(model.stage.steps[0])
    assert bench[f"{prefix}_mv"] == pytest.approx(1000 * predicted, abs=THRESHOLD_TOLERANCE_MV)


@pytest.mark.parametrize("name, prefix", STAGES)
def test_release_step_against_the_model(bench, models, name, prefix):
    # the pmos reset's gate rises as it opens and couples the parked gate up
    model = models[name]
    assert model.release > 0
    assert bench[f"{prefix}_release_mv"] > 0
    assert bench[f"{prefix}_release_mv"] == pytest.approx(1000 * model.release, rel=RELEASE_TOLERANCE)
