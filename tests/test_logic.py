from pathlib import Path

import pytest

from dendrite import Block, DescriptionError, LogicGate, Mos, load, load_all, magic, netlist
from dendrite.layout import block as block_layout, drawing_for, logic
from dendrite.layout.drawing import layer_rects

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ["logic_inverter", "logic_driver", "logic_driver_strong", "logic_nor2", "logic_delay"]
SOURCE = "tests/logic_case.py"


def gate(function="inverter", nmos=Mos("sg13_lv_nmos", w=0.30, l=0.13), pmos=Mos("sg13_lv_pmos", w=0.60, l=0.13)):
    cell = LogicGate("logic_case", function=function, nmos=nmos, pmos=pmos, source=SOURCE)
    return cell


# descriptions

def test_unknown_function_is_refused():
    with pytest.raises(DescriptionError) as refused:
        gate("nand7").check()
    assert refused.value.field == "function"
    assert "'nand7' is not a logic function" in str(refused.value)


def test_nor2_of_two_fingers_is_refused():
    with pytest.raises(DescriptionError) as refused:
        gate("nor2", nmos=Mos("sg13_lv_nmos", w=0.60, l=0.13, fingers=2)).check()
    assert refused.value.field == "nmos.fingers"


def test_nor2_ports():
    cell = gate("nor2")
    cell.check()
    assert cell.ports == ("A", "B", "Y", "VDD", "VSS")


def test_swapped_devices_are_refused():
    with pytest.raises(DescriptionError) as refused:
        gate(nmos=Mos("sg13_lv_pmos", w=0.30, l=0.13)).check()
    assert refused.value.field == "nmos.device"


@pytest.mark.parametrize("space, accepted", [(0, True), (0.0, True), (0.5, True), (0.495, False), (0.25, False),
                                             (-0.5, False), ("0", False), (False, False)],
                         ids=["zero", "zero_float", "least_gap", "just_under", "narrow", "negative", "text", "bool"])
def test_block_space_is_zero_or_a_gap(space, accepted):
    block = load(ROOT / "cells" / "adc3" / "clock_phases.py")
    block.space = space
    if accepted:
        block.check()
    else:
        with pytest.raises(DescriptionError) as refused:
            block.check()
        assert refused.value.field == "space"


# layout of the leaves

@pytest.fixture(scope="module")
def leaves(primitive_shapes):
    cells, shapes = primitive_shapes
    return {name: (cells[name], drawing_for(cells[name], shapes)) for name in LEAVES}


def labelled(drawing, port):
    rects = [rect for name, _, rect in drawing.labels if name == port]
    assert len(rects) == 1, f"{port} is labelled {len(rects)} times"
    return rects[0]


@pytest.mark.parametrize("name", LEAVES)
def test_rails_are_centred_on_the_edges_and_span_the_cell(name, leaves):
    _, drawing = leaves[name]
    x0, _, x1, _ = drawing.extent()
    half = logic.RAIL // 2
    assert labelled(drawing, "VSS") == (x0, -half, x1, half)
    assert labelled(drawing, "VDD") == (x0, logic.ROW - half, x1, logic.ROW + half)


@pytest.mark.parametrize("name", LEAVES)
def test_nwell_reaches_past_the_top_edge_across_the_cell(name, leaves):
    _, drawing = leaves[name]
    x0, _, x1, _ = drawing.extent()
    wells = [rect for layer, rect in drawing.paint if layer == "nwell"]
    assert len(wells) == 1
    well = wells[0]
    assert (well[0], well[2]) == (x0, x1)
    assert well[3] > logic.ROW
    assert 0 < well[1] < logic.ROW


@pytest.mark.parametrize("name", LEAVES)
def test_each_rail_holds_its_tie(name, leaves):
    _, drawing = leaves[name]
    for tie, y in (("psubdiff", 0), ("nsubdiff", logic.ROW)):
        strips = [rect for layer, rect in drawing.paint if layer == tie]
        assert len(strips) == 1
        assert strips[0][1] < y < strips[0][3]
        assert any(layer == f"{tie}cont" for layer, _ in drawing.paint)


@pytest.mark.parametrize("name", LEAVES)
def test_pins_are_a_pitch_apart_and_clear_of_the_edges(name, leaves):
    _, drawing = leaves[name]
    x0, _, x1, _ = drawing.extent()
    centres = sorted((rect[0] + rect[2]) // 2 for port, _, rect in drawing.labels if port not in ("VDD", "VSS"))
    assert all(second - first >= logic.PIN_PITCH for first, second in zip(centres, centres[1:]))
    assert centres[0] - x0 >= logic.PIN_PITCH // 2 and x1 - centres[-1] >= logic.PIN_PITCH // 2


@pytest.mark.parametrize("name", LEAVES)
def test_devices_sit_between_the_rails(name, leaves):
    _, drawing = leaves[name]
    for _, shape, x, y in drawing.devices:
        box = shape.diffusion()
        assert logic.TAP // 2 + logic.TAP_CLEAR <= y + box[1]
        assert y + box[3] <= logic.ROW - logic.TAP // 2 - logic.TAP_CLEAR


def test_series_devices_are_separate_instances(leaves):
    cell, drawing = leaves["logic_nor2"]
    kinds = sorted(mos.kind for mos, *_ in drawing.devices)
    assert kinds == ["nmos", "nmos", "pmos", "pmos"]
    assert all(mos.fingers == 1 for mos, *_ in drawing.devices)
    # the series node is joined on Metal1 between the two pmos
    pmos = sorted(x for mos, _, x, _ in drawing.devices if mos.kind == "pmos")
    metal1 = layer_rects(drawing, ("metal1",))
    assert any(pmos[0] < rect[0] and rect[2] < pmos[1] and rect[1] > logic.ROW // 2 for rect in metal1)


def test_device_too_wide_for_the_row_is_refused(primitive_shapes, tmp_path, magic_ready):
    cell = gate(pmos=Mos("sg13_lv_pmos", w=1.60, l=0.13))
    cell.check()
    shapes = magic.device_shapes(list(cell.devices().values()), tmp_path / "devices")
    with pytest.raises(ValueError, match="between nmos and pmos in a row of 800"):
        drawing_for(cell, shapes)


def test_unequal_fingers_are_refused(primitive_shapes, tmp_path, magic_ready):
    cell = gate(nmos=Mos("sg13_lv_nmos", w=0.60, l=0.13, fingers=2))
    cell.check()
    shapes = magic.device_shapes(list(cell.devices().values()), tmp_path / "devices")
    with pytest.raises(ValueError, match="as many pmos as nmos fingers"):
        drawing_for(cell, shapes)


# the row of clock_phases

@pytest.fixture(scope="module")
def row(primitive_shapes):
    cells = {cell.name: cell for cell in load_all([*sorted((ROOT / "cells" / "primitives").glob("*.py")),
                                                   ROOT / "cells" / "adc3" / "clock_phases.py"])}
    _, shapes = primitive_shapes
    drawings = {name: drawing_for(cell, shapes) for name, cell in cells.items() if not isinstance(cell, Block)}
    return cells["clock_phases"], drawings


def test_leaves_abut_in_one_row(row):
    block, drawings = row
    placed = block_layout.place(block, drawings)
    boxes = sorted(placed[instance.name].box for instance in block.instances)
    assert all(first[2] == second[0] for first, second in zip(boxes, boxes[1:]))
    assert len({(box[1], box[3]) for box in boxes}) == 1


def test_abutted_rails_take_one_drop_each(row):
    block, drawings = row
    placed = block_layout.place(block, drawings)
    pins = block_layout.pins_of(block, drawings, placed)
    drops = block_layout.outside_drops(block, pins, placed)
    for net in ("VDD", "VSS"):
        own = [drop for drop in drops if drop.net == net]
        assert len(own) == 1
        xs = sorted(own[0].xs)
        left = min(where.box[0] for where in placed.values())
        right = max(where.box[2] for where in placed.values())
        assert xs[0] - left < 100 and right - xs[-1] < 100
    assert len([drop for drop in drops if drop.net == "CLK"]) == 2


def pin(instance, port, net, rect):
    return block_layout.Pin(instance, port, net, "metal1", rect)


def drop_of(item):
    return block_layout.Drop(item.net, f"{item.instance}.{item.port}", "metal1",
                             block_layout.slide(item.rect, block_layout.HOLD), 0)


MERGES = [
    ("abutted", [pin("a", "VDD", "VDD", (0, -48, 300, 48)), pin("b", "VDD", "VDD", (300, -48, 700, 48))], 1),
    ("one unit apart", [pin("a", "VDD", "VDD", (0, -48, 300, 48)), pin("b", "VDD", "VDD", (301, -48, 700, 48))], 2),
    ("other height", [pin("a", "VDD", "VDD", (0, -48, 300, 48)), pin("b", "VDD", "VDD", (300, -40, 700, 48))], 2),
    ("other net", [pin("a", "VDD", "VDD", (0, -48, 300, 48)), pin("b", "VSS", "VSS", (300, -48, 700, 48))], 2),
    ("three in a line", [pin("a", "VDD", "VDD", (0, -48, 300, 48)), pin("c", "VDD", "VDD", (700, -48, 900, 48)),
                         pin("b", "VDD", "VDD", (300, -48, 700, 48))], 1),
]


@pytest.mark.parametrize("case, pins, count", MERGES, ids=[case for case, *_ in MERGES])
def test_merge_abutted(case, pins, count):
    for order in (pins, list(reversed(pins))):
        merged = block_layout.merge_abutted([drop_of(item) for item in order], order)
        assert len(merged) == count
        if count == 1:
            union = (0, -48, max(item.rect[2] for item in pins), 48)
            assert merged[0].xs == block_layout.slide(union, block_layout.HOLD)


# the derivation of the phases, read from the block's netlist

def steady_levels(clock: int) -> dict[str, int]:
    block = load_all([*sorted((ROOT / "cells" / "primitives").glob("*.py")), ROOT / "cells" / "adc3" / "clock_phases.py"])
    cells = {cell.name: cell for cell in block}
    phases = cells["clock_phases"]
    levels = {"CLK": clock}
    for _ in phases.instances:
        for name, nets, child in phases.x_lines():
            function = cells[child].function
            inputs = [levels.get(net) for net in nets[:-3]]
            if None in inputs:
                continue
            levels[nets[-3]] = int(not any(inputs)) if function == "nor2" else 1 - inputs[0]
    return levels


@pytest.mark.parametrize("clock", [0, 1])
def test_phases_settle_to_their_levels(clock):
    levels = steady_levels(clock)
    assert levels["LATCH"] == clock and levels["SAMPLE"] == clock and levels["RESETB"] == clock
    assert levels["SAMPLEB"] == 1 - clock and levels["RESET"] == 1 - clock


def test_logic_netlist_of_the_nor2():
    text = netlist.subcircuit(load(ROOT / "cells" / "primitives" / "logic_nor2.py"))
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert [words[1:5] for words in lines] == [["Y", "A", "VSS", "VSS"], ["Y", "B", "VSS", "VSS"],
                                               ["SERIES", "A", "VDD", "VDD"], ["Y", "B", "SERIES", "VDD"]]
