from pathlib import Path

import pytest

from dendrite import load, magic
from dendrite.layout import drawing_for, stack
from dendrite.layout.devices import DeviceShape
from dendrite.layout.drawing import M2_SPACE, PIN, Drawing, pins_hold_via1

ROOT = Path(__file__).resolve().parents[1]
NAMES = sorted(path.stem for path in (ROOT / "cells" / "primitives").glob("*.py"))
JOINED = [ROOT / "tests" / "cases" / "descriptions" / f"{name}.py"
          for name in ("inverter_three_fingers", "transmission_gate_two_fingers")]

SOURCE = "cells/primitives/leaf.py"
SQUARE = (0, 0, PIN, PIN)


def leaf(rect=SQUARE, metal1=None, layer="metal1") -> Drawing:
    """A leaf with one pin A, its Metal1 painted exactly under the label unless metal1 is given."""
    drawing = Drawing("leaf")
    for piece in [rect] if metal1 is None else metal1:
        drawing.add("metal1", piece)
    drawing.label("A", layer, rect)
    return drawing


def with_metal2(drawing: Drawing, *rects) -> Drawing:
    for rect in rects:
        drawing.add("metal2", rect)
    return drawing


def right_of(distance: int) -> tuple[int, int, int, int]:
    return (PIN + distance, 0, PIN + distance + 40, PIN)


def diagonal(dx: int, dy: int) -> tuple[int, int, int, int]:
    return (PIN + dx, PIN + dy, PIN + dx + 40, PIN + dy + 40)


# size

def test_pin_of_a_via1_square_passes():
    pins_hold_via1(leaf(), SOURCE)


@pytest.mark.parametrize("rect", [(0, 0, 104, 36), (0, 0, PIN - 1, PIN), (0, 0, PIN, PIN - 1)],
                         ids=["old_gate_pad", "narrow", "short"])
def test_pin_under_a_via1_square_is_refused(rect):
    with pytest.raises(ValueError, match=r"cells/primitives/leaf.py: pin A: .* holds no Via1"):
        pins_hold_via1(leaf(rect), SOURCE)


def test_label_drawn_backwards_is_refused():
    drawing = leaf()
    drawing.labels[0] = ("A", "metal1", (PIN, PIN, 0, 0))
    with pytest.raises(ValueError, match="holds no Via1"):
        pins_hold_via1(drawing, SOURCE)


# Metal1 under the label

def test_pin_on_two_abutting_pieces_of_metal1_passes():
    pins_hold_via1(leaf(metal1=[(0, 0, PIN, 20), (0, 20, PIN, PIN)]), SOURCE)


@pytest.mark.parametrize("metal1", [[(0, 0, PIN, 20), (0, 21, PIN, PIN)], [(0, 0, PIN - 1, PIN)], [(1, 1, PIN, PIN)], []],
                         ids=["slit", "short_of_one_side", "short_of_a_corner", "none"])
def test_pin_not_wholly_on_metal1_is_refused(metal1):
    with pytest.raises(ValueError, match="pin A: the label at .* is not wholly on Metal1"):
        pins_hold_via1(leaf(metal1=metal1), SOURCE)


def test_metal1_of_a_placed_device_counts():
    device = DeviceShape(rects={"metal1": [(-30, -30, 30, 30)]})
    drawing = leaf(metal1=[])
    drawing.place(None, device, PIN // 2, PIN // 2)
    pins_hold_via1(drawing, SOURCE)

    # the same device placed one unit off leaves a strip of the label bare
    drawing.devices[0] = (None, device, PIN // 2 + 1, PIN // 2)
    with pytest.raises(ValueError, match="not wholly on Metal1"):
        pins_hold_via1(drawing, SOURCE)


def test_contact_counts_as_metal1():
    drawing = leaf(metal1=[(0, 0, PIN, 20)])
    drawing.add("polycont", (0, 20, PIN, PIN))
    pins_hold_via1(drawing, SOURCE)


# Metal2 near the label

def test_metal2_at_m2b_passes():
    pins_hold_via1(with_metal2(leaf(), right_of(M2_SPACE)), SOURCE)


def test_metal2_just_inside_m2b_is_refused():
    with pytest.raises(ValueError, match=r"pin A: Metal2 at .* is within M2.b \(42 units\)"):
        pins_hold_via1(with_metal2(leaf(), right_of(M2_SPACE - 1)), SOURCE)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_near_metal2_is_found_among_far(order):
    rects = [right_of(M2_SPACE - 1), right_of(200)]
    drawing = with_metal2(leaf(), *(rects if order == "near_first" else rects[::-1]))
    with pytest.raises(ValueError, match="within M2.b"):
        pins_hold_via1(drawing, SOURCE)


def test_metal2_on_the_diagonal_is_measured_corner_to_corner():
    # 30 units each way is 42.4 units apart, 29 each way is 41.0
    pins_hold_via1(with_metal2(leaf(), diagonal(30, 30)), SOURCE)
    with pytest.raises(ValueError, match="within M2.b"):
        pins_hold_via1(with_metal2(leaf(), diagonal(29, 29)), SOURCE)


@pytest.mark.parametrize("rect", [(-20, 10, PIN + 20, PIN - 10), (10, 10, 50, 50), (-50, -50, PIN + 50, PIN - 1)],
                         ids=["across", "inside", "short_of_one_side"])
def test_metal2_over_part_of_the_pin_is_refused(rect):
    with pytest.raises(ValueError, match="within M2.b"):
        pins_hold_via1(with_metal2(leaf(), rect), SOURCE)


def test_own_via_pad_over_the_whole_pin_passes():
    drawing = with_metal2(leaf(), (-100, 0, PIN, PIN))
    drawing.add("via1", (10, 10, 50, 50))
    pins_hold_via1(drawing, SOURCE)


def test_metal2_over_the_whole_pin_without_a_via1_in_it_is_refused():
    # another net's Metal2 passing over the pin, with its own Via1 beside it
    drawing = with_metal2(leaf(), (-200, 0, PIN, PIN))
    drawing.add("metal1", (-200, 0, -140, PIN))
    drawing.add("via1", (-190, 10, -150, 50))
    with pytest.raises(ValueError, match="within M2.b"):
        pins_hold_via1(drawing, SOURCE)


# layers

def test_metal3_bus_is_not_held_to_the_rule():
    pins_hold_via1(leaf((0, 0, 20, 20), metal1=[], layer="metal3"), SOURCE)


def test_pin_on_another_layer_is_refused():
    with pytest.raises(ValueError, match="pin A: on metal2"):
        pins_hold_via1(leaf(layer="metal2"), SOURCE)


# cells

@pytest.mark.parametrize("name", NAMES)
def test_every_primitive_pin_holds_a_via1(name, primitive_shapes):
    cells, shapes = primitive_shapes
    drawing = drawing_for(cells[name], shapes)
    pins_hold_via1(drawing, cells[name].source)
    assert any(layer == "metal1" for _, layer, _ in drawing.labels)


@pytest.mark.parametrize("path", JOINED, ids=lambda path: path.stem)
def test_pins_clear_of_metal2_joins(path, tmp_path, magic_ready):
    cell = load(path)
    shapes = magic.device_shapes(list(cell.devices().values()), tmp_path / "devices")
    pins_hold_via1(drawing_for(cell, shapes), cell.source)


def test_writer_refuses_the_old_gate_pad(primitive_shapes, monkeypatch):
    cells, shapes = primitive_shapes
    monkeypatch.setattr(stack, "PAD_M1", (104, 36))
    with pytest.raises(ValueError, match=r"inverter_comparator.py: pin A: 104 x 36 units holds no Via1"):
        drawing_for(cells["inverter_comparator"], shapes)
