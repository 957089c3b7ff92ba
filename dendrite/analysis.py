"""Hand analysis: square-law fits of the kit devices at their own sizes, and the inverter switching point."""

from __future__ import annotations

import argparse
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .description import DEVICE_GRID_UM as GRID_UM, KIT, MIN_W_UM, DescriptionError, Inverter, Mos, load_all

NGSPICE = "ngspice"
TABLE = Path(__file__).with_name("squarelaw_tt.csv")
TABLE_COLUMNS = ("device", "w_um", "l_um", "vm_v", "vt_v", "kprime_ua_per_v2")
FIT_COMMAND = "python -m dendrite.analysis fit"
FIT_SPAN_V = 0.06
FIT_STEP_V = 0.005


class AnalysisError(RuntimeError):
    pass


class TableError(AnalysisError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.20, 27),
    Corner("ss_hot", "ss", 1.08, 125),
    Corner("ff_cold", "ff", 1.32, -40),
    Corner("sf_cold", "sf", 1.08, -40),
    Corner("fs_hot", "fs", 1.32, 125),
    Corner("ss_cold", "ss", 1.08, -40),
)}
TT = CORNERS["tt"]


@dataclass(frozen=True)
class SquareLaw:
    """Id = K/2 (|VGS| - Vt)^2 with K = K' fingers W/L, W a finger's width in um."""

    device: str
    w: float
    l: float
    vt: float
    kprime: float
    fingers: int = 1

    @property
    def k(self) -> float:
        return self.kprime * self.fingers * self.w / self.l


# ngspice runs

def kit_root() -> Path:
    if not os.environ.get("PDK_ROOT"):
        raise AnalysisError("PDK_ROOT is not set, so the kit's models can't be found")
    return Path(os.environ["PDK_ROOT"]) / KIT


def deck(title: str, corner: Corner, body: list[str], control: list[str]) -> str:
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}",
             *body,
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             *control,
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    rows = path.read_text().split("\n")
    names = rows[0].split()
    values = [row.split() for row in rows[1:] if row.strip()]
    try:
        if not names or not values or any(len(row) != len(names) for row in values):
            raise ValueError("ragged or empty")
        table = np.array(values, dtype=float)
    except ValueError as error:
        raise AnalysisError(f"{path.name}: unreadable ngspice output ({error})") from None
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


@dataclass
class Run:
    tables: dict[str, dict[str, np.ndarray]]
    measures: dict[str, float]
    log: str


def read_measures(log: str) -> dict[str, float]:
    measures = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)(\s|$)", line)
        if match:
            measures[match.group(1).lower()] = float(match.group(2))
    return measures


def simulate(text: str, outputs=(), keep: Path | None = None) -> Run:
    """Run one deck in batch mode, read the wrdata files it names in `outputs` and its .meas results."""
    init = kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise AnalysisError(f"no ngspice init file of the kit at {init}")
    if shutil.which(NGSPICE) is None:
        raise AnalysisError(f"{NGSPICE} is not on the PATH")
    environment = dict(os.environ, PDK_ROOT=str(kit_root().parent), PDK=KIT, OMP_NUM_THREADS="1")
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        folder = Path(keep) if keep else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(init, folder / ".spiceinit")
        (folder / "deck.sp").write_text(text)
        run = subprocess.run([NGSPICE, "-b", "deck.sp"], cwd=folder, env=environment,
                             capture_output=True, text=True)
        log = run.stdout + run.stderr
        (folder / "deck.log").write_text(log)
        # ngspice exits 0 after most errors in .control, so its messages are read as well
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if run.returncode != 0 or errors:
            raise AnalysisError(f"ngspice exited with {run.returncode}: {chr(10).join(errors) or log[-2000:]}")
        tables = {}
        for name in outputs:
            if not (folder / name).is_file():
                raise AnalysisError(f"ngspice wrote no {name}: {log[-2000:]}")
            tables[name] = read_wrdata(folder / name)
        return Run(tables, read_measures(log), log)


# device fits

def saturation_sweep(device: str, w: float, l: float, bias: float, corner: Corner = TT,
                     span: float = FIT_SPAN_V, step: float = FIT_STEP_V) -> tuple[np.ndarray, np.ndarray]:
    """|Id| against |VGS| from bias - span to bias + span at |VDS| = bias, source and body grounded."""
    sign = 1 if device.endswith("nmos") else -1
    low, high = sign * (bias - span), sign * (bias + span)
    body = [f"Vd d 0 {sign * bias:g}",
            f"Vg g 0 {sign * bias:g}",
            f"X1 d g 0 0 {device} w={w:g}u l={l:g}u ng=1"]
    control = [f"dc Vg {min(low, high):g} {max(low, high):g} {step:g}",
               "wrdata sweep.txt i(Vd)"]
    title = f"{device} {w:g}/{l:g} um around |VGS| = |VDS| = {bias:g} V"
    data = simulate(deck(title, corner, body, control), ["sweep.txt"]).tables["sweep.txt"]
    return np.abs(data["v-sweep"]), np.abs(data["i(vd)"])


def fit_square_law(vgs: np.ndarray, current: np.ndarray) -> tuple[float, float]:
    """Vt and K from a straight line through sqrt(Id)."""
    vgs, current = np.asarray(vgs, dtype=float), np.asarray(current, dtype=float)
    if vgs.size < 3 or vgs.shape != current.shape or np.any(current <= 0):
        raise AnalysisError("a square-law fit needs at least 3 points of positive current")
    slope, intercept = np.polyfit(vgs, np.sqrt(current), 1)
    if slope <= 0:
        raise AnalysisError("sqrt(Id) does not rise with VGS")
    return -intercept / slope, 2 * slope**2


def fit_device(device: str, w: float, l: float, bias: float, corner: Corner = TT) -> SquareLaw:
    vt, k = fit_square_law(*saturation_sweep(device, w, l, bias, corner))
    return SquareLaw(device, w, l, vt, k * l / w)


def fit_at_switching_point(device: str, w: float, l: float, vm: float, corner: Corner = TT) -> SquareLaw:
    """Fit where the device sits when its inverter switches at vm: |VGS| = |VDS| = VM or VDD - VM."""
    return fit_device(device, w, l, vm if device.endswith("nmos") else corner.vdd - vm, corner)


# switching point

def switching_point(vdd: float, nmos: SquareLaw, pmos: SquareLaw) -> float:
    ratio = math.sqrt(nmos.k / pmos.k)
    return (vdd - pmos.vt + nmos.vt * ratio) / (1 + ratio)


def pmos_k_for(vm: float, vdd: float, nmos: SquareLaw, vtp: float) -> float:
    """Kp that puts the switching point at vm."""
    headroom, overdrive = vdd - vtp - vm, vm - nmos.vt
    if headroom <= 0 or overdrive <= 0:
        raise ValueError(f"VM = {vm:g} V is not between Vtn = {nmos.vt:.3f} V and VDD - |Vtp| = {vdd - vtp:.3f} V")
    return nmos.k * (overdrive / headroom) ** 2


@dataclass(frozen=True)
class Sizing:
    w: float
    pmos: SquareLaw
    steps: list[tuple[float, float]]


def snap(width: float, fingers: int = 1, grid: float = GRID_UM) -> float:
    return round(round(width / fingers / grid) * grid * fingers, 6)


def pmos_width(vm: float, vdd: float, nmos: SquareLaw, l: float, fit, start: float | None = None,
               fingers: int = 1, grid: float = GRID_UM, limit: int = 20) -> Sizing:
    """Total pmos width for a switching point at vm.

    `fit(w, l)` returns the pmos SquareLaw at finger width w. The fit depends on the width, so we
    fit at a guess, solve, and fit again until the width moves less than one grid step.
    """
    width = start if start is not None else nmos.w * nmos.fingers
    steps = []
    for _ in range(limit):
        law = fit(width / fingers, l)
        wanted = pmos_k_for(vm, vdd, nmos, law.vt) / law.kprime * l
        steps.append((width, wanted))
        least = MIN_W_UM * fingers
        if wanted < least - 1e-9:
            if width <= least + 1e-9:
                raise ValueError(f"VM = {vm:g} V needs a pmos of {wanted:.3f} um, under the minimum width")
            wanted = least
        if abs(wanted - width) < GRID_UM:
            final = snap(wanted, fingers, grid)
            law = fit(final / fingers, l)
            return Sizing(final, SquareLaw(law.device, law.w, law.l, law.vt, law.kprime, fingers), steps)
        width = wanted
    raise AnalysisError(f"pmos width did not settle in {limit} steps: {steps[-3:]}")


# DC sweep of an inverter netlist

def subckt_ports(netlist: Path, cell: str) -> list[str]:
    if not Path(netlist).is_file():
        raise AnalysisError(f"no netlist at {netlist}")
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            return fields[2:]
    raise AnalysisError(f"{netlist} holds no subckt {cell}")


def inverter_transfer(netlist: Path, cell: str, corner: Corner = TT, step: float = 0.0005):
    nodes = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "0"}
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(nodes):
        raise AnalysisError(f"{cell} has ports {' '.join(ports)}, not those of an inverter")
    body = [f".include {Path(netlist).resolve()}",
            "Vdd vdd 0 {vdd}",
            "Vin a 0 0",
            f"X1 {' '.join(nodes[port] for port in ports)} {cell}"]
    control = [f"dc Vin 0 {corner.vdd:g} {step:g}", "wrdata transfer.txt v(y)"]
    data = simulate(deck(f"{cell} transfer at {corner.name}", corner, body, control),
                    ["transfer.txt"]).tables["transfer.txt"]
    return data["v-sweep"], data["v(y)"]


def crossing(x: np.ndarray, y: np.ndarray) -> float:
    """First x where y changes sign, interpolated."""
    signs = np.sign(y)
    changes = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if changes.size == 0:
        raise AnalysisError("no crossing in the sweep")
    index = changes[0]
    if y[index] == y[index + 1]:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def simulated_switching_point(netlist: Path, cell: str, corner: Corner = TT) -> float:
    vin, vout = inverter_transfer(netlist, cell, corner)
    return crossing(vin, vout - vin)


# committed table of tt fits

@dataclass
class Table:
    path: Path
    laws: dict[tuple[str, float, float, float], SquareLaw]

    def law(self, mos: Mos, vm: float = TT.vdd / 2) -> SquareLaw:
        key = (mos.device, round(mos.finger_w, 3), round(mos.l, 3), round(vm, 3))
        if key not in self.laws:
            raise TableError(f"{self.path}: no fit of {mos.device} {mos.finger_w:g}/{mos.l:g} um for "
                             f"VM = {vm:g} V; rerun `{FIT_COMMAND}`")
        fit = self.laws[key]
        return SquareLaw(fit.device, fit.w, fit.l, fit.vt, fit.kprime, mos.fingers)

    def estimate(self, cell: Inverter, vm: float = TT.vdd / 2) -> float:
        return switching_point(TT.vdd, self.law(cell.nmos, vm), self.law(cell.pmos, vm))


def format_table(rows: list[tuple[SquareLaw, float]], command: str) -> str:
    lines = [f"# Generated by `{command}` from ngspice sweeps of single devices at tt, {TT.vdd:g} V, "
             f"{TT.temp:g} C, each around its bias at the switching point vm_v; do not edit",
             ",".join(TABLE_COLUMNS)]
    for law, vm in rows:
        lines.append(f"{law.device},{law.w:.3f},{law.l:.3f},{vm:.3f},{law.vt:.5f},{law.kprime * 1e6:.3f}")
    lines.append(f"# end, {len(rows)} rows")
    return "\n".join(lines) + "\n"


def read_table(path: str | Path = TABLE) -> Table:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no square-law table at {path}; run `{FIT_COMMAND}`")
    lines = path.read_text().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or not lines[0].startswith("# Generated by"):
        raise TableError(f"{path}:1: the generated header line is missing")
    if len(lines) < 2 or lines[1] != ",".join(TABLE_COLUMNS):
        raise TableError(f"{path}:2: expected the columns {','.join(TABLE_COLUMNS)}")
    laws: dict[tuple[str, float, float, float], SquareLaw] = {}
    for number, line in enumerate(lines[2:], start=3):
        if line.startswith("# end, "):
            if number != len(lines):
                raise TableError(f"{path}:{number}: lines after the end line")
            if line != f"# end, {len(laws)} rows":
                raise TableError(f"{path}:{number}: the end line does not match the {len(laws)} rows read")
            if not laws:
                raise TableError(f"{path}: no rows")
            return Table(path, laws)
        fields = line.split(",")
        try:
            if len(fields) != len(TABLE_COLUMNS):
                raise ValueError(f"{len(fields)} fields")
            device = fields[0]
            w, l, vm, vt, kprime = (float(field) for field in fields[1:])
            if device not in ("sg13_lv_nmos", "sg13_lv_pmos"):
                raise ValueError(f"unknown device {device!r}")
            if not all(math.isfinite(value) and value > 0 for value in (w, l, vm, vt, kprime)):
                raise ValueError("a value that is not a positive number")
        except ValueError as error:
            raise TableError(f"{path}:{number}: can't read {line!r} ({error})") from None
        key = (device, round(w, 3), round(l, 3), round(vm, 3))
        if key in laws:
            raise TableError(f"{path}:{number}: a second row for {device} {w:g}/{l:g} um")
        laws[key] = SquareLaw(device, w, l, vt, kprime * 1e-6)
    raise TableError(f"{path}: no end line, so the table is incomplete")


# command line

def inverters(paths) -> list[Inverter]:
    return [cell for cell in load_all(paths) if isinstance(cell, Inverter)]


def default_descriptions() -> list[str]:
    return sorted(str(path) for path in Path("cells/primitives").glob("*.py"))


def fit_command(args) -> int:
    sizes = sorted({(mos.device, mos.finger_w, mos.l) for cell in inverters(args.descriptions or default_descriptions())
                    for mos in (cell.nmos, cell.pmos)})
    if not sizes:
        print("no inverter descriptions to fit", file=sys.stderr)
        return 1
    rows = []
    for device, w, l in sizes:
        law = fit_at_switching_point(device, w, l, args.vm)
        print(f"{device} {w:g}/{l:g} um: Vt = {law.vt * 1e3:.1f} mV, K' = {law.kprime * 1e6:.1f} uA/V2")
        rows.append((law, args.vm))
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
    fit.add_argument("--vm", type=float, default=TT.vdd / 2, help="switching point the fits are centred on, V")
    fit.add_argument("--table", default=str(TABLE))
    fit.set_defaults(run=fit_command)

    size = commands.add_parser("size", help="pmos width for a switching point at tt")
    size.add_argument("--vm", type=float, default=TT.vdd / 2)
    size.add_argument("--nmos", required=True, help="total W/L in um, e.g. 0.15/0.13")
    size.add_argument("--pmos-l", type=float, default=0.13)
    size.add_argument("--fingers", type=int, default=1)
    size.add_argument("--grid", type=float, default=GRID_UM, help="width step of a finger, um")
    size.set_defaults(run=size_command)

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
