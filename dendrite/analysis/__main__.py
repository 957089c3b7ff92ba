"""Command line of the hand analysis: fit, size, vm and report."""

from __future__ import annotations

import argparse
import shlex
import sys
from pathlib import Path

from ..description import DEVICE_GRID_UM as GRID_UM, DescriptionError, Inverter, load_all
from .report import REPORT, report_command
from .spice import SPECIFIED_CORNERS, TT, AnalysisError
from .squarelaw import (TABLE, SquareLaw, fit_at_switching_point, format_table, pmos_width, read_table,
                        simulated_switching_point, switching_point)


def inverters(paths) -> list[Inverter]:
    return [cell for cell in load_all(paths) if isinstance(cell, Inverter)]


def default_descriptions() -> list[str]:
    return sorted(str(path) for path in Path("cells/primitives").glob("*.py"))


def fit_command(args) -> int:
    sizes = sorted({(mos.device, mos.finger_w, mos.l, cell.vm)
                    for cell in inverters(args.descriptions or default_descriptions()) for mos in (cell.nmos, cell.pmos)})
    if not sizes:
        print("no inverter descriptions to fit", file=sys.stderr)
        return 1
    rows = []
    for device, w, l, vm in sizes:
        law = fit_at_switching_point(device, w, l, vm)
        print(f"{device} {w:g}/{l:g} um at VM = {vm * 1e3:.0f} mV: Vt = {law.vt * 1e3:.1f} mV, "
              f"K' = {law.kprime * 1e6:.1f} uA/V2")
        rows.append((law, vm))
    Path(args.table).write_text(format_table(rows, "python -m dendrite.analysis " + shlex.join(args.argv)))
    print(f"wrote {args.table}")
    return 0


def size_command(args) -> int:
    nmos_w, nmos_l = (float(part) for part in args.nmos.split("/"))
    fingers = args.fingers
    nmos = fit_at_switching_point("sg13_lv_nmos", nmos_w / fingers, nmos_l, args.vm)
    nmos = SquareLaw(nmos.device, nmos.w, nmos.l, nmos.vt, nmos.kprime, fingers)
    print(f"nmos {nmos_w:g}/{nmos_l:g} um in {fingers}: Vt = {nmos.vt * 1e3:.1f} mV, "
          f"K' = {nmos.kprime * 1e6:.1f} uA/V2")
    sizing = pmos_width(args.vm, TT.vdd, nmos, args.pmos_l,
                        lambda w, l: fit_at_switching_point("sg13_lv_pmos", w, l, args.vm),
                        fingers=fingers, grid=args.grid)
    for guess, wanted in sizing.steps:
        print(f"  fitted at {guess:.4f} um, solved {wanted:.4f} um")
    print(f"pmos {sizing.w:g}/{args.pmos_l:g} um in {fingers}: Vt = {sizing.pmos.vt * 1e3:.1f} mV, "
          f"K' = {sizing.pmos.kprime * 1e6:.1f} uA/V2")
    print(f"estimated VM = {switching_point(TT.vdd, nmos, sizing.pmos) * 1e3:.1f} mV")
    return 0


def vm_command(args) -> int:
    table = read_table(args.table)
    for cell in inverters(args.descriptions or default_descriptions()):
        estimate = table.estimate(cell)
        swept = simulated_switching_point(Path(args.build) / "spice" / f"{cell.name}.spice", cell.name)
        print(f"{cell.name}: estimate {estimate * 1e3:.1f} mV, DC sweep {swept * 1e3:.1f} mV, "
              f"difference {(estimate - swept) * 1e3:+.1f} mV")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dendrite.analysis")
    commands = parser.add_subparsers(dest="command", required=True)

    fit = commands.add_parser("fit", help="fit every inverter device at tt and write the table")
    fit.add_argument("descriptions", nargs="*")
    fit.add_argument("--table", default=str(TABLE))
    fit.set_defaults(run=fit_command)

    size = commands.add_parser("size", help="pmos width for a switching point at tt")
    size.add_argument("--vm", type=float, default=TT.vdd / 2)
    size.add_argument("--nmos", required=True, help="total W/L in um, e.g. 0.15/0.13")
    size.add_argument("--pmos-l", type=float, default=0.13)
    size.add_argument("--fingers", type=int, default=1)
    size.add_argument("--grid", type=float, default=GRID_UM, help="width step of a finger, um")
    size.set_defaults(run=size_command)

    report = commands.add_parser("report", help="size the floating-gate inverters and write the sizing report")
    report.add_argument("--cells", default="cells/primitives")
    report.add_argument("--out", default=str(REPORT))
    report.add_argument("--corners", nargs="*", default=list(SPECIFIED_CORNERS))
    report.set_defaults(run=report_command)

    vm = commands.add_parser("vm", help="switching point of each inverter, estimate against DC sweep")
    vm.add_argument("descriptions", nargs="*")
    vm.add_argument("--table", default=str(TABLE))
    vm.add_argument("--build", default="build")
    vm.set_defaults(run=vm_command)

    argv = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(argv)
    args.argv = argv
    try:
        return args.run(args)
    except (AnalysisError, DescriptionError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
