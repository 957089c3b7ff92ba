import re
from pathlib import Path

import klayout.db as db
import pytest
from conftest import documented_ports

from dendrite import Mos, load, magic
from dendrite.layout import devices, reset_switch
from dendrite.layout.drawing import UNIT_UM

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MAG = CASES / "mag"
NAMES = sorted(path.stem for path in (ROOT / "cells" / "primitives").glob("*.py"))
EXAMPLES = [CASES / "descriptions" / f"{name}.py"
            for name in ("inverter_example", "transmission_gate_example", "reset_switch_example")]
RESET_SWITCHES = [path for path in sorted((ROOT / "cells" / "primitives").glob("*.py"))
                  if load(path).family.startswith("reset_switch")] + [CASES / "descriptions" / "reset_switch_example.py"]

GARBLED = ["empty", "no_header", "bad_number", "cut_mid_line", "cut_short", "magscale_not_whole"]

# two_fingers.mag in 5 nm units
TWO_FINGER_BARS = [(-114, -16, -66, 16), (-24, -16, 24, 16), (66, -16, 114, 16)]


def parse(name: str) -> devices.DeviceShape:
    return devices.parse_mag((MAG / f"{name}.mag").read_text())


def units(words: list[str]) -> tuple[int, ...]:
    return tuple(round(float(word.removesuffix("um")) / UNIT_UM) for word in words)


def read_script(text: str):
    """Painted rects by layer, and each label as (port, layer, rect, port number or None)."""
    painted: dict[str, list[tuple[int, ...]]] = {}
    labels = []
    box = None
    for line in text.splitlines():
        painting = re.fullmatch(r"box (\S+) (\S+) (\S+) (\S+); paint (\S+)", line)
        if painting:
            painted.setdefault(painting.group(5), []).append(units(painting.groups()[:4]))
            continue
        words = line.split()
        if words[:1] == ["box"] and len(words) == 5:
            box = units(words[1:])
        elif words[:1] == ["label"]:
            labels.append([words[1], words[-1], box, None])
        elif words[:2] == ["port", "make"]:
            assert labels and labels[-1][3] is None, "port make without its own label"
            labels[-1][3] = int(words[2])
    return painted, labels


def inside(inner, outer) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


# parse_mag

@pytest.mark.parametrize("name", GARBLED)
def test_garbled_mag_is_refused(name):
    with pytest.raises(ValueError):
        parse(name)


def test_mag_without_shapes_is_refused():
    with pytest.raises(ValueError, match="no shapes"):
        parse("no_shapes")


def test_magscale_gives_the_same_shapes():
    plain, scaled = parse("two_fingers"), parse("two_fingers_magscale")
    assert plain.rects == scaled.rects
    assert plain.labels == scaled.labels

    # 0.13 um gates, 0.40 um fingers
    assert [(gate[2] - gate[0], gate[3] - gate[1]) for gate in plain.gates()] == [(26, 80), (26, 80)]
    assert plain.labels["D0"] == ("ndiffc", -90, 0)


def test_bars_of_two_fingers():
    assert parse("two_fingers").bars() == TWO_FINGER_BARS


def test_bars_of_generated_two_finger_device(tmp_path, magic_ready):
    mos = Mos("sg13_lv_nmos", w=1.0, l=0.13, fingers=2)
    shape = magic.device_shapes([mos], tmp_path)[devices.device_key(mos)]
    bars, gates = shape.bars(), shape.gates()
    assert len(bars) == 3 and len(gates) == 2
    for bar, contact in zip(bars, sorted(shape.rects["ndiffc"])):
        assert inside(contact, bar)
    for left, gate, right in zip(bars, gates, bars[1:]):
        assert left[2] <= gate[0] and gate[2] <= right[0]
    assert [(gate[2] - gate[0], gate[3] - gate[1]) for gate in gates] == [(26, 100), (26, 100)]


# scripts

@pytest.mark.parametrize("name", NAMES)
def test_script_makes_every_port(name, primitive_shapes):
    cells, shapes = primitive_shapes
    cell = cells[name]
    painted, labels = read_script(magic.script(cell, shapes, f"{name}.gds", f"{name}.lef"))
    ports = documented_ports(cell)

    # a ring labels both pads of its crossing
    assert {port for port, *_ in labels} == set(ports)
    assert len(labels) == len(ports) + (1 if cell.family == "ring" else 0)
    for port, layer, rect, number in labels:
        assert number == ports.index(port) + 1, port
        assert layer in (("metal1", "metal3") if cell.family == "cmim_array" else ("metal1",)), port
        assert any(inside(rect, shape) for shape in painted.get(layer, [])), f"{port} is not on painted {layer}"


@pytest.mark.parametrize("path", EXAMPLES, ids=lambda path: path.stem)
def test_script_writes_gds_and_lef_pins(path, tmp_path, magic_ready):
    cell = load(path)
    shapes = magic.device_shapes(list(cell.devices().values()), tmp_path / "devices")
    script = tmp_path / f"{cell.name}.tcl"
    script.write_text(magic.script(cell, shapes, f"{cell.name}.gds", f"{cell.name}.lef"))
    magic.run_magic(script, tmp_path)

    assert (tmp_path / f"{cell.name}.gds").stat().st_size > 0
    lef = (tmp_path / f"{cell.name}.lef").read_text()
    assert re.findall(r"^\s*PIN (\S+)", lef, re.M) == documented_ports(cell)


# run_magic

def test_run_magic_without_script_raises(tmp_path, magic_ready):
    with pytest.raises(RuntimeError):
        magic.run_magic(tmp_path / "absent.tcl", tmp_path)


def test_run_magic_stopped_before_last_line_raises(tmp_path, magic_ready):
    script = tmp_path / "stops.tcl"
    script.write_text(f'error "stopped here"\nputs "{magic.DONE}"\nquit -noprompt\n')
    with pytest.raises(RuntimeError):
        magic.run_magic(script, tmp_path)


def test_run_magic_with_last_line_passes(tmp_path, magic_ready):
    script = tmp_path / "done.tcl"
    script.write_text(f'puts "{magic.DONE}"\nquit -noprompt\n')
    assert magic.DONE in magic.run_magic(script, tmp_path).stdout


# Metal2 joins of several straps

JOINED = {"inverter_three_fingers": 2, "transmission_gate_two_fingers": 2}


@pytest.mark.parametrize("name", sorted(JOINED))
def test_straps_of_one_net_are_joined_through_via1(name, tmp_path, magic_ready):
    cell = load(CASES / "descriptions" / f"{name}.py")
    shapes = magic.device_shapes(list(cell.devices().values()), tmp_path / "devices")
    script = tmp_path / f"{cell.name}.tcl"
    script.write_text(magic.script(cell, shapes, f"{cell.name}.gds", f"{cell.name}.lef"))
    magic.run_magic(script, tmp_path)

    layout = db.Layout()
    layout.read(str(tmp_path / f"{cell.name}.gds"))
    top = layout.top_cell()
    region = {}
    for layer, datatype in ((19, 0), (10, 0)):
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"no {layer}/{datatype} in {cell.name}"
        region[layer] = db.Region(top.begin_shapes_rec(index)).merged()

    # each Metal2 join lands on one Via1 cut a strap
    assert region[19].count() == JOINED[name]
    assert region[10].count() == 1
    assert region[19].inside(region[10]).count() == JOINED[name]


# pins that take a block's Via1

PIN_LEAST = 60              # internal units, a Via1 with its Metal1 enclosure
METAL2_CLEAR_UM = 0.21


def via1_landing_problems(labels, metal1: db.Region, metal2: db.Region, dbu: float) -> list[str]:
    """Each label (port, rect in internal units) must be a square of PIN_LEAST on Metal1, with Metal2 kept clear."""
    problems = []
    for port, rect in labels:
        width, height = rect[2] - rect[0], rect[3] - rect[1]
        if width < PIN_LEAST or height < PIN_LEAST:
            problems.append(f"{port} is {width} by {height}")
        pin = db.Region(db.Box(*(round(value * UNIT_UM / dbu) for value in rect)))
        if not (pin - metal1).is_empty():
            problems.append(f"{port} is not wholly on Metal1")
        # grown with square corners, so a diagonal neighbour counts a little early
        if not (pin.sized(round(METAL2_CLEAR_UM / dbu)) & metal2).is_empty():
            problems.append(f"{port} has Metal2 within {METAL2_CLEAR_UM} um")
    return problems


def square(x0: int, y0: int, x1: int, y1: int) -> db.Region:
    # internal units to 1 nm
    return db.Region(db.Box(5 * x0, 5 * y0, 5 * x1, 5 * y1))


METAL1 = square(0, 0, 200, 200)

LANDINGS = [
    ("at the least", [("P", (0, 0, 60, 60))], db.Region(), []),
    ("one unit narrow", [("P", (0, 0, 59, 60))], db.Region(), ["P is 59 by 60"]),
    ("one unit short", [("P", (0, 0, 60, 59))], db.Region(), ["P is 60 by 59"]),
    ("off the metal", [("P", (150, 150, 210, 210))], db.Region(), ["P is not wholly on Metal1"]),
    ("Metal2 at the clearance", [("P", (0, 0, 60, 60))], square(102, 0, 140, 60), []),
    ("Metal2 one unit closer", [("P", (0, 0, 60, 60))], square(101, 0, 140, 60), ["P has Metal2 within 0.21 um"]),
    ("Metal2 over the pin", [("P", (0, 0, 60, 60))], square(20, 20, 40, 40), ["P has Metal2 within 0.21 um"]),
]


@pytest.mark.parametrize("case, labels, metal2, expected", LANDINGS, ids=[case for case, *_ in LANDINGS])
def test_via1_landing_cases(case, labels, metal2, expected):
    assert via1_landing_problems(labels, METAL1, metal2, 0.001) == expected


def drawn_switch(path: Path, folder: Path):
    """The switch written by Magic: its top cell, merged Metal1 and Metal2, and its pins in GDS units."""
    cell = load(path)
    shapes = magic.device_shapes(list(cell.devices().values()), folder / "devices")
    script = magic.script(cell, shapes, f"{cell.name}.gds", f"{cell.name}.lef")
    (folder / f"{cell.name}.tcl").write_text(script)
    magic.run_magic(folder / f"{cell.name}.tcl", folder)

    layout = db.Layout()
    layout.read(str(folder / f"{cell.name}.gds"))
    top = layout.top_cell()
    metal1, metal2 = (db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged() for number in (8, 10))
    _, labels = read_script(script)
    pins = {port: rect for port, _, rect, _ in labels}
    boxes = {port: db.Box(*(round(value * UNIT_UM / layout.dbu) for value in rect)) for port, rect in pins.items()}
    return cell, layout, top, metal1, metal2, pins, boxes


@pytest.mark.parametrize("path", RESET_SWITCHES, ids=lambda path: path.stem)
def test_reset_switch_pins_take_a_via1(path, tmp_path, magic_ready):
    cell, layout, top, metal1, metal2, pins, boxes = drawn_switch(path, tmp_path)
    assert sorted(pins) == sorted(documented_ports(cell))
    assert metal2.is_empty(), "the cell draws Metal2"
    assert via1_landing_problems(pins.items(), metal1, metal2, layout.dbu) == []

    # nothing on Metal1 between D and the east edge, or between the gate pin and the bottom edge
    edge = top.bbox()
    d, control = boxes["D"], boxes[cell.ports[0]]
    assert (metal1 & db.Region(db.Box(d.right, d.bottom, edge.right, d.top))).is_empty()
    assert (metal1 & db.Region(db.Box(control.left, edge.bottom, control.right, control.bottom))).is_empty()
    assert d.right < edge.right


# The nmos switch has no n-well under its gate pin, so its drawn bottom edge is the pin's own edge.
# It is placed only inside a substrate ring, whose gap keeps M1.b round it.
MARGINS = [pytest.param(path, marks=pytest.mark.xfail(
               strict=True, reason="listed in signoff/pending as miss:primitives:reset_switch_n_pin_on_edge"))
           if load(path).family == "reset_switch_n" else path for path in RESET_SWITCHES]


@pytest.mark.parametrize("path", MARGINS, ids=lambda path: path.stem)
def test_reset_switch_gate_pin_keeps_half_m1b_from_the_bottom_edge(path, tmp_path, magic_ready):
    cell, layout, top, _, _, _, boxes = drawn_switch(path, tmp_path)
    assert layout.top_cell().bbox().bottom < boxes[cell.ports[0]].bottom


def test_reset_switch_of_two_fingers_is_refused():
    cell = load(CASES / "descriptions" / "reset_switch_two_fingers.py")
    with pytest.raises(ValueError, match=r"reset_switch_two_fingers.py: pmos.fingers: "):
        reset_switch.drawing(cell, {})
