import subprocess
import sys
from pathlib import Path

import pytest

from dendrite import DescriptionError, load, load_all

ROOT = Path(__file__).resolve().parents[1]
DESCRIPTIONS = ROOT / "tests" / "cases" / "descriptions"
PRIMITIVES = sorted((ROOT / "cells" / "primitives").glob("*.py"))
VALID = DESCRIPTIONS / "inverter_example.py"
TWINS = [DESCRIPTIONS / "repeated_name" / folder / "inverter_twin.py" for folder in ("first", "second")]

# case file, field the error must name
REFUSED = [
    ("unknown_device", "nmos.device"),
    ("width_under_minimum", "nmos.w"),
    ("length_under_minimum", "pmos.l"),
    ("width_off_grid", "nmos.w"),
    ("length_off_grid", "pmos.l"),
    ("width_off_device_grid", "nmos.w"),
    ("length_off_device_grid", "pmos.l"),
    ("finger_under_minimum", "nmos.w"),
    ("missing_port", "ports"),
    ("transmission_gate_missing_enable", "ports"),
    ("repeated_port", "ports"),
    ("reordered_ports", "ports"),
    ("missing_pmos", "pmos"),
    ("kit_nokit", "kit"),
    ("no_cell", "cell"),
    ("garbled_python", "file"),
    ("raises_on_load", "file"),
    ("file_name_differs", "name"),
    ("vm_at_supply", "vm"),
    ("vm_at_ground", "vm"),
    ("vm_not_a_number", "vm"),
    ("no_such_description", "file"),
    ("reset_switch_nmos", "pmos.device"),
    ("reset_switch_reordered_ports", "ports"),
    ("reset_switch_missing_pmos", "pmos"),
    ("reset_switch_n_pmos", "nmos.device"),
    ("reset_switch_n_missing_nmos", "nmos"),
    ("reset_switch_n_reordered_ports", "ports"),
]

# case file, device, attribute, value just inside the limit
ACCEPTED = [
    ("width_at_minimum", "nmos", "w", 0.15),
    ("length_at_minimum", "pmos", "l", 0.13),
    ("width_on_grid", "nmos", "w", 0.16),
    ("finger_at_minimum", "nmos", "finger_w", 0.15),
]


def write(build: Path, *descriptions: Path) -> subprocess.CompletedProcess:
    command = [sys.executable, "-m", "dendrite", "write", *map(str, descriptions), "--build", str(build)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)


def written(build: Path) -> list[Path]:
    return sorted(path for folder in ("spice", "tcl") for path in (build / folder).glob("**/*") if path.is_file())


@pytest.mark.parametrize("case, field", REFUSED, ids=[case for case, _ in REFUSED])
def test_refused(case, field):
    path = DESCRIPTIONS / f"{case}.py"
    with pytest.raises(DescriptionError) as caught:
        load(path)
    assert caught.value.source == str(path)
    assert caught.value.field == field
    assert str(caught.value).startswith(f"{path}: {field}: ")


@pytest.mark.parametrize("case, device, attribute, value", ACCEPTED, ids=[case for case, *_ in ACCEPTED])
def test_just_inside_limits_loads(case, device, attribute, value):
    cell = load(DESCRIPTIONS / f"{case}.py")
    assert cell.name == case
    assert getattr(cell.devices()[device], attribute) == pytest.approx(value, abs=1e-9)


@pytest.mark.parametrize("case, value", [("vm_below_supply", 1.195), ("vm_above_ground", 0.005)])
def test_switching_point_just_inside_the_rails_loads(case, value):
    assert load(DESCRIPTIONS / f"{case}.py").vm == pytest.approx(value)


def test_two_cells_with_one_name_are_refused():
    for path in TWINS:
        assert load(path).name == "inverter_twin"
    with pytest.raises(DescriptionError) as caught:
        load_all(TWINS)
    assert caught.value.source == str(TWINS[1])
    assert caught.value.field == "name"
    assert str(TWINS[0]) in str(caught.value)


def test_primitives_load_together():
    cells = load_all(PRIMITIVES)
    names = {cell.name for cell in cells}
    assert {"inverter_comparator", "inverter_half", "inverter_neuron1", "inverter_neuron0", "inverter_buffer",
            "transmission_gate_sampler", "reset_switch_p", "reset_switch_n"} <= names


# refusals through the command line

@pytest.mark.parametrize("case, field", REFUSED, ids=[case for case, _ in REFUSED])
def test_write_refuses(case, field, tmp_path):
    path = DESCRIPTIONS / f"{case}.py"
    build = tmp_path / "build"
    result = write(build, VALID, path)
    assert result.returncode != 0
    assert f"{path}: {field}: " in result.stderr
    assert written(build) == []


def test_write_refuses_two_cells_with_one_name(tmp_path):
    build = tmp_path / "build"
    result = write(build, VALID, *TWINS)
    assert result.returncode != 0
    assert f"{TWINS[1]}: name: " in result.stderr
    assert written(build) == []
