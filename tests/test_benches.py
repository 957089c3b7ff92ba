"""Bench figures against a second simulation, a hand calculation and stand-in cells."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dendrite import load
from dendrite.description import TT_VDD

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
NETLISTS = ROOT / "build" / "spice"
DESCRIPTIONS = ROOT / "cells" / "primitives"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", ""))
SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

INVERTERS = {
    "comparator": "inverter_comparator",
    "half": "inverter_half",
    "neuron1": "inverter_neuron1",
    "neuron0": "inverter_neuron0",
    "buffer": "inverter_buffer",
}
SAMPLER = "transmission_gate_sampler"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
TARGET = re.compile(r"^E\w+ target_(\w+) 0 vdd 0 (\S+)\s*$", re.M)


class BenchFailed(Exception):
    pass


def built(cell: str) -> Path:
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no netlist {path}, run make first")
    return path


def ngspice(text: str, folder: Path) -> str:
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")
    if not SPICEINIT.is_file():
        pytest.fail(f"no ngspice init file at {SPICEINIT}, check PDK_ROOT")

    # one thread for the kit's OSDI models
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text() + "\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)

    # ngspice exits 0 after most errors in .control, so its messages are read as well
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchFailed("\n".join(errors) or output[-2000:])
    return output


def header(cells: list[Path], vdd: float) -> str:
    lines = ["* test run", ".lib cornerMOSlv.lib mos_tt", ".option seed=1", ".temp 27", f".param vdd={vdd}"]
    return "\n".join(lines + [f".include {path}" for path in cells]) + "\n"


def run_bench(name: str, cells: list[Path], folder: Path, vdd: float = 1.2) -> dict[str, float]:
    """Runs a bench deck at tt on the given cells, and returns its figures."""
    deck = (BENCHES / f"{name}.sp").read_text().split("\n", 1)[1]
    output = ngspice(header(cells, vdd) + deck, folder)
    figures = {}
    for key, value in FIGURE.findall(output):
        try:
            figures[key] = float(value)
        except ValueError:
            raise BenchFailed(f"{key} printed as {value!r}")
    return figures


def stand_in(folder: Path, cell: str, ports: str, body: str) -> Path:
    path = folder / f"{cell}.spice"
    path.write_text(f".subckt {cell} {ports}\n{body}\n.ends {cell}\n")
    return path


# inverter_dc

def target_fraction(name: str) -> float:
    """The description's switching point as a fraction of the supply it was sized at."""
    return load(DESCRIPTIONS / f"{INVERTERS[name]}.py").vm / TT_VDD


def test_inverter_dc_targets_follow_the_descriptions():
    netlist = re.split(r"^\.control\s*$", (BENCHES / "inverter_dc.sp").read_text(), flags=re.M)[0]
    lines = [line for line in netlist.splitlines() if "target_" in line.lower() and not line.startswith("*")]
    found = [TARGET.match(line) for line in lines]
    assert all(found), f"unread target lines: {[line for line, match in zip(lines, found) if not match]}"
    names = [match[1] for match in found]
    assert sorted(names) == sorted(INVERTERS), names

    for match in found:
        assert float(match[2]) == pytest.approx(target_fraction(match[1]), abs=5e-7), match[1]


def test_inverter_dc_against_plain_sweep(tmp_path):
    cells = [built(cell) for cell in INVERTERS.values()]
    figures = run_bench("inverter_dc", cells, tmp_path / "bench")

    # the same inverters on a direct source, read with numpy
    instances = "\n".join(f"X{name} a y_{name} vdd 0 {cell}" for name, cell in INVERTERS.items())
    outputs = " ".join(f"v(y_{name})" for name in INVERTERS)
    sweep = ngspice(
        header(cells, 1.2)
        + f"VDD vdd 0 1.2\nVIN a 0 0\n{instances}\n"
        + f".control\ndc VIN 0 1.2 0.1m\nwrdata sweep.txt {outputs}\n.endc\n.end\n",
        tmp_path / "sweep",
    )
    assert "No. of Data Rows" in sweep
    table = np.loadtxt(tmp_path / "sweep" / "sweep.txt")
    vin = table[:, 0]

    for column, name in enumerate(INVERTERS):
        vout = table[:, 2 * column + 1]
        difference = vout - vin
        step = np.flatnonzero(np.diff(np.sign(difference)))
        assert len(step) == 1, name
        index = step[0]
        vm = vin[index] - difference[index] * (vin[index + 1] - vin[index]) / (difference[index + 1] - difference[index])
        gain = np.max(np.abs(np.gradient(vout, vin)))

        assert figures[f"{name}_vm_mv"] == pytest.approx(1000 * vm, abs=0.5)
        assert figures[f"{name}_vm_error_mv"] == pytest.approx(1000 * (vm - target_fraction(name) * 1.2), abs=0.5)
        assert figures[f"{name}_gain"] == pytest.approx(gain, rel=0.03)


# Each stand-in inverter falls in two tanh steps of their own slope and place.
# The steeper step comes first in one cell and last in another.
STEPS = {
    "comparator": [(8.0, 0.50), (4.0, 0.75)],
    "half": [(3.0, 0.40), (15.0, 0.62)],
    "neuron1": [(16.0, 0.52), (6.0, 0.66)],
    "neuron0": [(5.0, 0.45), (20.0, 0.70)],
    "buffer": [(12.0, 0.60)],
}
WIDTH = 0.02


def stepped_output(vin, steps):
    return 0.6 - sum(slope * WIDTH * np.tanh((vin - place) / WIDTH) for slope, place in steps)


def stepped_inverter(folder: Path, cell: str, steps) -> Path:
    terms = " - ".join(f"{slope * WIDTH:g} * tanh((v(A,VSS) - {place}) / {WIDTH})" for slope, place in steps)
    return stand_in(folder, cell, "A Y VDD VSS", f"BOUT Y VSS V = 0.6 - {terms}")


@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_inverter_dc_stand_ins(tmp_path, vdd):
    cells = [stepped_inverter(tmp_path, INVERTERS[name], steps) for name, steps in STEPS.items()]
    figures = run_bench("inverter_dc", cells, tmp_path / "bench", vdd)

    # expected crossing and slope from the same curves on a fine grid
    vin = np.linspace(0, vdd, 1_200_001)
    for name, steps in STEPS.items():
        vout = stepped_output(vin, steps)
        vm = vin[np.argmin(np.abs(vout - vin))]
        gain = np.max(np.abs(np.gradient(vout, vin)))
        assert gain == pytest.approx(max(slope for slope, _ in steps), rel=1e-3)

        assert figures[f"{name}_vm_mv"] == pytest.approx(1000 * vm, abs=0.1)
        assert figures[f"{name}_vm_error_mv"] == pytest.approx(1000 * (vm - target_fraction(name) * vdd), abs=0.1)
        assert figures[f"{name}_gain"] == pytest.approx(gain, rel=0.01)


@pytest.mark.parametrize("ports, body", [
    ("A Y VDD VSS", "BOUT Y VSS V = v(A,VSS) + 0.1"),
    ("A Y VDD", "BOUT Y 0 V = 0.6 - 0.24 * tanh((v(A) - 0.6) / 0.02)"),
], ids=["no_crossing", "port_missing"])
def test_inverter_dc_fails_on_a_bad_buffer(tmp_path, ports, body):
    cells = [stepped_inverter(tmp_path, INVERTERS[name], STEPS[name]) for name in INVERTERS if name != "buffer"]
    cells.append(stand_in(tmp_path, INVERTERS["buffer"], ports, body))
    with pytest.raises(BenchFailed):
        run_bench("inverter_dc", cells, tmp_path / "bench")


@pytest.mark.parametrize("missing", INVERTERS)
def test_inverter_dc_fails_without_a_cell(tmp_path, missing):
    cells = [built(cell) for name, cell in INVERTERS.items() if name != missing]
    with pytest.raises(BenchFailed):
        run_bench("inverter_dc", cells, tmp_path / "bench")


# transmission_gate_ron

def sampler_resistance(folder: Path, sampler: Path, level: float) -> float:
    """On-resistance in kOhm from one operating point, A 5 mV above and B 5 mV below level."""
    output = ngspice(
        header([sampler], 1.2)
        + f"VDD vdd 0 1.2\nVA a 0 {level + 0.005}\nVB b 0 {level - 0.005}\n"
        + f"X1 a b vdd 0 vdd 0 {SAMPLER}\n"
        + ".control\nop\nlet into_a = -i(va)\necho into_a = $&into_a\n.endc\n.end\n",
        folder,
    )
    current = float(dict(FIGURE.findall(output))["into_a"])
    return 0.01 / current / 1000


def test_ron_against_operating_points(tmp_path):
    sampler = built(SAMPLER)
    figures = run_bench("transmission_gate_ron", [sampler], tmp_path / "bench")
    peak = figures["ron_max_at_mv"] / 1000
    assert 0 < peak < 1.2

    at_peak = sampler_resistance(tmp_path / "peak", sampler, peak)
    assert figures["ron_max_kohm"] == pytest.approx(at_peak, rel=0.01)

    # a true peak, with lower values 50 mV to either side
    for offset in (-0.05, 0.05):
        assert sampler_resistance(tmp_path / f"side{offset}", sampler, peak + offset) < at_peak


def bump_sampler(folder: Path, bumps: list[tuple[float, float]]) -> Path:
    # 10 kOhm plus a Gaussian bump of the given height (kOhm) at each level
    terms = " + ".join(f"{height}k * exp(-((v(A) + v(B)) / 2 - {level})**2 / 0.0025)" for level, height in bumps)
    return stand_in(folder, SAMPLER, "A B EN ENB VDD VSS", f"BON A B I = v(A,B) / (10k + {terms})")


@pytest.mark.parametrize("bumps, largest", [
    ([(0.3, 60.0), (0.9, 30.0)], (0.3, 70.0)),
    ([(0.3, 30.0), (0.9, 60.0)], (0.9, 70.0)),
])
def test_ron_stand_ins(tmp_path, bumps, largest):
    figures = run_bench("transmission_gate_ron", [bump_sampler(tmp_path, bumps)], tmp_path / "bench")
    level, height = largest
    assert figures["ron_max_kohm"] == pytest.approx(height, rel=0.005)
    assert figures["ron_max_at_mv"] == pytest.approx(1000 * level, abs=1.5)


def test_ron_fails_without_sampler(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("transmission_gate_ron", [], tmp_path / "bench")


# inverter_buffer_edges

def switched_buffer(folder: Path, pull_up: str, pull_down: str) -> Path:
    body = "\n".join([
        "SUP Y VDD VDD A switch_up",
        "SDOWN Y VSS A VSS switch_down",
        f".model switch_up sw vt=0.6 vh=0 ron={pull_up} roff=1g",
        f".model switch_down sw vt=0.6 vh=0 ron={pull_down} roff=1g",
    ])
    return stand_in(folder, "inverter_buffer", "A Y VDD VSS", body)


@pytest.mark.parametrize("pull_up, pull_down", [(10e3, 20e3), (20e3, 10e3)])
def test_edges_against_rc(tmp_path, pull_up, pull_down):
    # an ideal switch and resistor into 50 fF: 10-90% takes R C ln 9
    buffer = switched_buffer(tmp_path, f"{pull_up:g}", f"{pull_down:g}")
    figures = run_bench("inverter_buffer_edges", [buffer], tmp_path / "bench")
    assert figures["buffer_rise_ns"] == pytest.approx(pull_up * 50e-15 * np.log(9) * 1e9, rel=0.02)
    assert figures["buffer_fall_ns"] == pytest.approx(pull_down * 50e-15 * np.log(9) * 1e9, rel=0.02)


def test_edges_fail_without_buffer(tmp_path):
    with pytest.raises(BenchFailed):
        run_bench("inverter_buffer_edges", [], tmp_path / "bench")
