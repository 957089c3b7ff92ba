"""Own geometric checks on built GDS."""

from __future__ import annotations

import sys
from collections.abc import Callable, Iterable
from pathlib import Path

import klayout.db as db

# GDS layer and datatype of the kit's drawing layers, and of the text that Magic writes for labels
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "nSD": (7, 0), "nSDblock": (7, 21), "pSD": (14, 0), "Cont": (6, 0),
    "NWell": (31, 0), "PWellblock": (46, 21), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "IND": (27, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}


# exit status of a check's command, with 2 left to argparse for a bad command line
PASS, FAIL, CANT_RUN = 0, 1, 3


class CheckError(Exception):
    """The check can't run on this input, which fails it."""


def read_layout(path: str | Path) -> db.Layout:
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file")[0].removesuffix(" in Layout.read").removesuffix(f": {path}")
        raise CheckError(f"{path}: not a readable layout ({reason})") from None
    return layout


def top_cell(layout: db.Layout, path: str | Path) -> db.Cell:
    """The layout's one top cell; a file with none or several can't be judged as one cell."""
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: a GDS with one top cell is needed, this one has {names}")
    return tops[0]


def flat_region(layout: db.Layout, cell: db.Cell, name: str) -> db.Region:
    """Every shape of a layer in the cell and below it, merged; empty where the layer is not drawn."""
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def judge_files(command: str, inputs: Iterable, judge: Callable[..., tuple[list[str], bool]]) -> int:
    """Print what judge finds in each input (a file, or a pair of files) and return the exit status of the whole run.

    judge returns its printed lines and whether the input failed. An input that can't be checked is named on
    stderr, the others are still judged, and the run can't pass."""
    status = PASS
    for given in inputs:
        try:
            lines, failed = judge(given)
        except CheckError as error:
            print(f"{command}: can't run: {error}", file=sys.stderr)
            status = CANT_RUN
            continue
        for line in lines:
            print(line)
        if failed:
            status = max(status, FAIL)
    return status
