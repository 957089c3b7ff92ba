"""Apply one block case's edits to a built block GDS: python edit_block.py CASE.toml BLOCK.gds OUT.gds"""

from __future__ import annotations

import sys
import tomllib
from pathlib import Path

import klayout.db as db

# GDS layers that the cases edit
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
# Magic writes each instance's name as this GDS property
NAME = 61


def box_of(values, dbu: float) -> db.Box:
    return db.Box(*(round(value / dbu) for value in values))


def instance(top: db.Cell, name: str) -> db.Instance:
    found = [placed for placed in top.each_inst() if placed.property(NAME) == name]
    assert len(found) == 1, f"{len(found)} instances named {name}"
    return found[0]


def edit(source: Path, case: dict, out: Path) -> db.DBox | None:
    """Write the edited block and return the box in um, in the block, of what the cuts, removals, additions
    and label moves changed."""
    layout = db.Layout()
    layout.read(str(source))
    (top,) = layout.top_cells()
    dbu = layout.dbu
    changed = db.Region()

    # cuts across an instance's own shapes, given in the block
    for cut in case.get("cut", []):
        placed = instance(top, cut["instance"])
        index = layout.layer(*LAYERS[cut["layer"]])
        shapes = placed.cell.shapes(index)
        region = db.Region(shapes)
        removed = region & db.Region(box_of(cut["box"], dbu).transformed(placed.cplx_trans.inverted()))
        assert not removed.is_empty(), f"cut {cut} takes nothing away"
        changed += removed.transformed(placed.cplx_trans)
        shapes.clear()
        shapes.insert(region - removed)

    # the block's own shapes whose centre lies in a box
    for remove in case.get("remove", []):
        index = layout.layer(*LAYERS[remove["layer"]])
        box = box_of(remove["box"], dbu)
        gone = [shape for shape in top.shapes(index).each() if box.contains(shape.bbox().center())]
        assert len(gone) == remove["count"], f"remove {remove} finds {len(gone)} shapes"
        for shape in gone:
            changed.insert(shape.polygon)
            top.shapes(index).erase(shape)

    for add in case.get("add", []):
        box = box_of(add["box"], dbu)
        top.shapes(layout.layer(*LAYERS[add["layer"]])).insert(box)
        changed.insert(box)

    # a move is given either as a distance or as the x of the instance's east edge or the y of its south edge
    # where it must land, so that a case keeps its meaning when the leaf's size changes
    for move in case.get("move", []):
        placed = instance(top, move["instance"])
        if "east_to" in move:
            by = (round(move["east_to"] / dbu) - placed.bbox().right, 0)
        elif "south_to" in move:
            by = (0, round(move["south_to"] / dbu) - placed.bbox().bottom)
        else:
            by = (round(move["by"][0] / dbu), round(move["by"][1] / dbu))
        placed.transform(db.Trans(db.Vector(*by)))

    # an instance given a new origin, mirrored about its vertical axis or not
    for where in case.get("place", []):
        placed = instance(top, where["instance"])
        origin = db.Vector(round(where["at"][0] / dbu), round(where["at"][1] / dbu))
        placed.trans = db.Trans(db.Trans.M90 if where.get("mirror") else db.Trans.R0, origin)

    for label in case.get("move_label", []):
        found = [shape for metal in TEXT.values() if layout.find_layer(*metal) is not None
                 for shape in top.shapes(layout.find_layer(*metal)).each()
                 if shape.is_text() and shape.text_string == label["label"]]
        assert len(found) == 1, f"move_label {label} finds {len(found)} labels"
        found[0].transform(db.Trans(db.Vector(round(label["by"][0] / dbu), round(label["by"][1] / dbu))))
        changed.insert(db.Box(found[0].text.position(), found[0].text.position()).enlarged(1, 1))

    for name in case.get("clear", []):
        layout.cell(name).clear_shapes()

    # a cell left with no instance would stand as a second top cell
    for name in case.get("delete", []):
        placed = instance(top, name)
        cell = placed.cell
        placed.delete()
        if cell.parent_cells() == 0:
            cell.prune_cell()

    layout.write(str(out))
    return None if changed.is_empty() else changed.bbox().to_dtype(dbu)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.split(": ", 1)[1])
    edit(Path(sys.argv[2]), tomllib.loads(Path(sys.argv[1]).read_text()), Path(sys.argv[3]))
