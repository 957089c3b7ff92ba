"""Draws a cap_cmim array case (a TOML map) as GDS, on the layers of the real arrays, at their 7.25 um pitch.

Usage: python tests/cases/arrays/draw_array.py CASE.toml OUT.gds
"""

from __future__ import annotations

import sys
import tomllib
from pathlib import Path

import klayout.db as db

from dendrite.checks import LAYERS, TEXT
from dendrite.description import CMIM_PITCH_UM, CMIM_UNIT_UM, DUMMY, GAP

DBU = 0.001
PLATE = CMIM_UNIT_UM + 1.2
TOP_PLATE = CMIM_UNIT_UM - 0.4
VMIM = 0.42
VMIM_PITCH = 1.26
TOPVIA1 = 0.42
VIA = 0.2
TRACK = 0.4
TRACK_PITCH = 1.0
CHANNEL = 0.6
GENERATOR = "tests/cases/arrays/draw_array.py"


def read_case(path: str | Path) -> dict:
    case = tomllib.loads(Path(path).read_text())
    rows = case["placement"]
    case.setdefault("cell", Path(case["description"]).stem)
    case.setdefault("omit", [])
    case.setdefault("label", [])
    case.setdefault("shape", [])
    moved = {tuple(entry["site"]): tuple(entry["by"]) for entry in case.get("moved", [])}
    wired = {tuple(entry["site"]): (entry.get("top"), entry.get("bottom")) for entry in case.get("wired", [])}

    # (column, row) with row 0 at the south edge, as CmimArray.sites() counts them
    units = {}
    for line, text in enumerate(rows):
        for column, character in enumerate(text):
            site = (column, len(rows) - 1 - line)
            if character == GAP:
                continue
            top, bottom = ("VSS", "VSS") if character == DUMMY else ("TOP", character)
            override = wired.get(site, (None, None))
            units[site] = {"top": override[0] or top, "bottom": override[1] or bottom,
                           "by": moved.get(site, (0.0, 0.0))}
    case["units"] = units
    case["columns"], case["rows"] = len(rows[0]), len(rows)
    return case


def draw(case: dict) -> db.Layout:
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(case["cell"])
    pitch = CMIM_PITCH_UM
    columns, rows = case["columns"], case["rows"]

    def box(layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        if layer in case["omit"]:
            return
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x0, y0, x1, y1))

    def square(layer: str, x: float, y: float, side: float) -> None:
        box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(layer: str, text: str, x: float, y: float) -> None:
        cell.shapes(layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(x, y)))

    # one Metal4 track a bottom net in every row, brought west to a Metal3 line of its own
    nets = sorted({unit["bottom"] for unit in case["units"].values()} - {"open"})
    track = {net: index * TRACK_PITCH - 2.4 for index, net in enumerate(nets)}
    west_line = {net: -pitch / 2 - 1.0 - index * TRACK_PITCH for index, net in enumerate(nets)}
    south = -pitch / 2 - 1.0
    for net in nets:
        x = west_line[net]
        for row in range(rows):
            y = row * pitch + track[net]
            box("Metal4", x - TRACK / 2, y - TRACK / 2, (columns - 1) * pitch + PLATE / 2, y + TRACK / 2)
            square("Via3", x, y, VIA)
        box("Metal3", x - TRACK / 2, south, x + TRACK / 2, (rows - 1) * pitch + track[net] + TRACK / 2)
        label("Metal3", net, x, south + TRACK / 2)

    # TOP: TopMetal1 lines in the channels between columns, joined north of the array
    north = (rows - 1) * pitch + PLATE / 2 + 0.5
    for gap in range(columns - 1):
        x = (gap + 0.5) * pitch
        box("TopMetal1", x - CHANNEL / 2, -pitch / 2, x + CHANNEL / 2, north + 1.0)
    box("TopMetal1", pitch / 2 - CHANNEL / 2, north, (columns - 1.5) * pitch + CHANNEL / 2, north + 1.0)
    label("TopMetal1", "TOP", columns * pitch / 2 - pitch / 2, north + 0.5)

    for (column, row), unit in case["units"].items():
        x = column * pitch + unit["by"][0]
        y = row * pitch + unit["by"][1]

        # the kit unit: MIM, Vmim cuts, TopMetal1 over them, the Metal5 bottom plate
        square("MIM", x, y, CMIM_UNIT_UM)
        square("Metal5", x, y, PLATE)
        square("TopMetal1", x, y, TOP_PLATE)
        for i in (-1, 0, 1):
            for j in (-1, 0, 1):
                square("Vmim", x + i * VMIM_PITCH, y + j * VMIM_PITCH, VMIM)

        if unit["top"] == "TOP":
            channel = (column + 0.5) * pitch if column < columns - 1 else (column - 0.5) * pitch
            box("TopMetal1", min(x, channel), y - 0.5, max(x, channel), y + 0.5)
        elif unit["top"] == "VSS":
            # a tab south of the plate, with TopVia1 on the Metal5 margin outside the MIM
            box("TopMetal1", x - 0.4, y - PLATE / 2 + 0.05, x + 0.4, y)
            square("TopVia1", x, y - CMIM_UNIT_UM / 2 - 0.3, TOPVIA1)

        if unit["bottom"] != "open":
            square("Via4", x, row * pitch + track[unit["bottom"]], VIA)

    for extra in case["shape"]:
        box(extra["layer"], *extra["box"])
    for extra in case["label"]:
        label(extra["layer"], extra["text"], *extra["at"])
    return layout


def write(case_path: str | Path, gds_path: str | Path) -> dict:
    case = read_case(case_path)
    options = db.SaveLayoutOptions()
    options.gds2_libname = GENERATOR
    draw(case).write(str(gds_path), options)
    return case


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    write(sys.argv[1], sys.argv[2])
