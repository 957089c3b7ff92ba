"""Command line: write the netlists and Magic scripts of a set of descriptions."""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import magic, netlist
from .description import DescriptionError, load_all


def write(args) -> int:
    try:
        cells = load_all(args.descriptions)
    except DescriptionError as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    shapes = magic.device_shapes([mos for cell in cells for mos in cell.devices().values()],
                                 Path(args.build) / "devices")
    texts = {}
    for cell in cells:
        try:
            texts[cell.name] = (netlist.subcircuit(cell),
                                magic.script(cell, shapes, f"../../gds/{cell.name}.gds", f"../../lef/{cell.name}.lef"))
        except ValueError as error:
            print(f"refused: {error}", file=sys.stderr)
            return 1
    for folder in ("spice", "tcl", "gds", "lef"):
        (Path(args.build) / folder).mkdir(parents=True, exist_ok=True)
    for name, (spice, tcl) in texts.items():
        (Path(args.build) / "spice" / f"{name}.spice").write_text(spice)
        (Path(args.build) / "tcl" / f"{name}.tcl").write_text(tcl)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dendrite")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="netlists and Magic scripts of the descriptions")
    writer.add_argument("descriptions", nargs="+")
    writer.add_argument("--build", default="build")
    writer.set_defaults(run=write)
    args = parser.parse_args(argv)
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
