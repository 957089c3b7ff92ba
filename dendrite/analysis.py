"""Hand analysis: square-law fits of the kit devices, inverter switching points and floating-gate thresholds."""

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
    cap: str = "typ"


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.20, 27),
    Corner("ss_hot", "ss", 1.08, 125, "wcs"),
    Corner("ff_cold", "ff", 1.32, -40, "bcs"),
    Corner("sf_cold", "sf", 1.08, -40, "wcs"),
    Corner("fs_hot", "fs", 1.32, 125, "bcs"),
    Corner("ss_cold", "ss", 1.08, -40, "wcs"),
)}
TT = CORNERS["tt"]
SPECIFIED_CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot")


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


def deck(title: str, corner: Corner, body: list[str], control: list[str], cap: str | None = None) -> str:
    lines = [f"* {title}",
             f".lib cornerMOSlv.lib mos_{corner.process}",
             *([f".lib cornerCAP.lib cap_{cap}"] if cap else []),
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
    # ngspice writes no comments, but our own test inputs name their generator on a first '#' line
    while rows and rows[0].startswith("#"):
        rows.pop(0)
    if not rows:
        raise AnalysisError(f"{path.name}: no ngspice output")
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


def nearest_on_grid(vm: float, vdd: float, nmos: SquareLaw, l: float, fit, wanted: float,
                    fingers: int = 1, grid: float = GRID_UM) -> tuple[float, SquareLaw]:
    """Of the two grid widths either side of `wanted`, the one whose own fit switches nearer vm.

    Rounding alone can hop between two neighbours, because each is fitted at its own width.
    """
    step = grid * fingers
    below = math.floor(wanted / step + 1e-6) * step
    candidates = []
    for width in (round(below, 6), round(below + step, 6)):
        if width < MIN_W_UM * fingers - 1e-9:
            continue
        law = fit(width / fingers, l)
        law = SquareLaw(law.device, law.w, law.l, law.vt, law.kprime, fingers)
        candidates.append((abs(switching_point(vdd, nmos, law) - vm), width, law))
    if not candidates:
        raise ValueError(f"VM = {vm:g} V needs a pmos of {wanted:.3f} um, under the minimum width")
    _, width, law = min(candidates, key=lambda candidate: candidate[:2])
    return width, law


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
            return Sizing(*nearest_on_grid(vm, vdd, nmos, l, fit, wanted, fingers, grid), steps)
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

    def estimate(self, cell: Inverter) -> float:
        return switching_point(TT.vdd, self.law(cell.nmos, cell.vm), self.law(cell.pmos, cell.vm))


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


# floating gates

UNIT_SIDE_UM = 5.8
# cap_cmim of the kit: area and perimeter terms at cap_typ, for the hand value of a unit
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
# Wiring on a floating gate until the stages are extracted: about 0.3 fF of via stack
# and 0.2 fF of top-plate straps in the gap of the array.
WIRING_F = 0.5e-15
RESET_PMOS = Mos("sg13_lv_pmos", w=0.15, l=0.13)
RESET_NMOS = Mos("sg13_lv_nmos", w=0.15, l=0.13)
RELEASE_EDGE_S = 100e-12
RELEASE_AT_S = 5e-9
RELEASE_READ_S = 20e-9
CHARGE_RAMP_S = 50e-9
# the release step puts a gate just past its rail, so the charge sweep reaches past both
CHARGE_MARGIN_V = 0.05
CHARGE_LEAST_ROWS = 50
TRANSITIONS = 8


@dataclass(frozen=True)
class Coupling:
    """Capacitor units from one net to the gate, and the net's refresh level as a fraction of VDD."""

    net: str
    units: int
    refresh: float


@dataclass(frozen=True)
class Step:
    """Transition k (ideal at k VDD/8) and the evaluation level of each fixed net, as a fraction of VDD."""

    k: int
    levels: tuple[tuple[str, float], ...] = ()


@dataclass(frozen=True)
class Stage:
    """A threshold circuit of adc3: an inverter whose gate is parked at a rail and coupled to its inputs.

    A stage with no park rail is a plain inverter driven by its input net.
    """

    name: str
    title: str
    cell: str
    park: str | None
    input: str
    couplings: tuple[Coupling, ...] = ()
    steps: tuple[Step, ...] = ()

    @property
    def reset(self) -> Mos | None:
        return {"VDD": RESET_PMOS, "VSS": RESET_NMOS, None: None}[self.park]

    @property
    def input_units(self) -> int:
        return sum(coupling.units for coupling in self.couplings if coupling.net == self.input)


STAGES = (
    Stage("quarter", "inverter 1/4", "inverter_comparator", "VDD", "vin_up",
          (Coupling("vin_up", 2, 1.0), Coupling("reference", 1, 1.0)),
          (Step(2, (("reference", 1.0),)),)),
    Stage("three_quarter", "inverter 3/4", "inverter_comparator", "VDD", "vin_up",
          (Coupling("vin_up", 2, 1.0), Coupling("reference", 1, 1.0)),
          (Step(6, (("reference", 0.0),)),)),
    Stage("half", "half inverter", "inverter_half", None, "vin_up", (), (Step(4),)),
    Stage("neuron1", "Neuron.1", "inverter_neuron1", "VSS", "vin_down",
          (Coupling("vin_down", 2, 0.0), Coupling("v12b", 1, 0.0)),
          (Step(2, (("v12b", 1.0),)), Step(6, (("v12b", 0.0),)))),
    Stage("neuron0", "Neuron.0", "inverter_neuron0", "VSS", "vin_down",
          (Coupling("vin_down", 4, 0.0), Coupling("v14b", 1, 0.0), Coupling("v12b", 1, 0.0),
           Coupling("v34b", 1, 0.0)),
          (Step(1, (("v14b", 1.0), ("v12b", 1.0), ("v34b", 1.0))),
           Step(3, (("v14b", 0.0), ("v12b", 1.0), ("v34b", 1.0))),
           Step(5, (("v14b", 0.0), ("v12b", 0.0), ("v34b", 1.0))),
           Step(7, (("v14b", 0.0), ("v12b", 0.0), ("v34b", 0.0))))),
)

# The 3/4 stage as it would be with its reference unit tied to ground in both phases. The unit
# then only loads the gate, and the threshold falls to that of the 1/4 stage.
GROUNDED_REFERENCE = Stage(
    "three_quarter_grounded", "inverter 3/4, reference tied to ground", "inverter_comparator", "VDD", "vin_up",
    (Coupling("vin_up", 2, 1.0), Coupling("reference", 1, 0.0)),
    (Step(6, (("reference", 0.0),)),))

# the two circuits of each shared step before the encoder: (k, stage, stage)
SHARED_STEPS = ((2, "quarter", "neuron1"), (6, "three_quarter", "neuron1"))


def stage(name: str) -> Stage:
    for candidate in (*STAGES, GROUNDED_REFERENCE):
        if candidate.name == name:
            return candidate
    raise AnalysisError(f"no stage {name!r}")


def unit_capacitance_by_hand(side_um: float = UNIT_SIDE_UM) -> float:
    return MIM_AREA_F_PER_UM2 * side_um**2 + MIM_PERIMETER_F_PER_UM * 4 * side_um


@dataclass(frozen=True)
class ChargeCurve:
    """Charge that has flowed into a node against its voltage. Only differences are used."""

    volts: np.ndarray
    charge: np.ndarray

    def __call__(self, volts: float) -> float:
        if not self.volts[0] - 1e-9 <= volts <= self.volts[-1] + 1e-9:
            raise AnalysisError(f"{volts:.4f} V lies outside the charge sweep, "
                                f"{self.volts[0]:.3f} to {self.volts[-1]:.3f} V")
        return float(np.interp(volts, self.volts, self.charge))

    def capacitance(self, low: float, high: float) -> float:
        """Charge over voltage between two levels."""
        return (self(high) - self(low)) / (high - low)

    @staticmethod
    def none(vdd: float) -> "ChargeCurve":
        return ChargeCurve(np.array([-CHARGE_MARGIN_V, vdd + CHARGE_MARGIN_V]), np.zeros(2))


def charge_curves(table: dict[str, np.ndarray], vdd: float, columns=("i(vgate)", "i(vdrain)"),
                  source: str = "charge sweep") -> list[ChargeCurve]:
    """Integrate the currents of a ramped source into charge against the ramp voltage.

    The table is ngspice's wrdata of time, the ramp v(a) and one current column a node.
    """
    for name in ("time", "v(a)", *columns):
        if name not in table:
            raise AnalysisError(f"{source}: no column {name}")
    time, volts = table["time"], table["v(a)"]
    if time.size < CHARGE_LEAST_ROWS:
        raise AnalysisError(f"{source}: {time.size} rows, fewer than {CHARGE_LEAST_ROWS}")
    if not all(np.all(np.isfinite(table[name])) for name in ("time", "v(a)", *columns)):
        raise AnalysisError(f"{source}: a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise AnalysisError(f"{source}: time does not rise from row to row")
    if volts[0] > -CHARGE_MARGIN_V + 1e-6 or volts[-1] < vdd + CHARGE_MARGIN_V - 1e-6:
        raise AnalysisError(f"{source}: the ramp runs from {volts[0]:.4f} to {volts[-1]:.4f} V, "
                            f"not past both rails of {vdd:g} V")
    if np.any(np.diff(volts) <= 0):
        raise AnalysisError(f"{source}: the voltage does not rise from row to row")
    curves = []
    for name in columns:
        # ngspice counts a source's current from its + node through the source, so the node receives -i
        current = -table[name]
        charge = np.concatenate(([0.0], np.cumsum((current[1:] + current[:-1]) / 2 * np.diff(time))))
        curves.append(ChargeCurve(volts, charge))
    return curves


def read_charge(path: str | Path, vdd: float) -> list[ChargeCurve]:
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"no charge sweep at {path}")
    return charge_curves(read_wrdata(path), vdd, source=str(path))


def inverter_include(cell: Inverter, folder: Path) -> Path:
    from . import netlist

    path = folder / f"{cell.name}.spice"
    path.write_text(netlist.subcircuit(cell))
    return path


def reset_line(name: str, drain: str, gate: str, mos: Mos) -> str:
    rail = "vdd" if mos.kind == "pmos" else "0"
    return f"{name} {drain} {gate} {rail} {rail} {mos.device} w={mos.w:g}u l={mos.l:g}u ng=1"


def charge_sweep(cell: Inverter, reset: Mos | None, corner: Corner = TT) -> tuple[ChargeCurve, ChargeCurve]:
    """Gate charge of the inverter, with its output free, and drain charge of the off reset switch."""
    low, high = -CHARGE_MARGIN_V, corner.vdd + CHARGE_MARGIN_V
    ramp = f"pwl(0 {low:g} {CHARGE_RAMP_S:g} {high:g})"
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        body = [f".include {inverter_include(cell, Path(scratch))}",
                f"Vdd vdd 0 {corner.vdd:g}",
                f"Vgate a 0 {ramp}",
                f"Vdrain d 0 {ramp}",
                f"X1 a y vdd 0 {cell.name}"]
        if reset is not None:
            off = "vdd" if reset.kind == "pmos" else "0"
            body.append(reset_line("XR", "d", off, reset))
        else:
            body.append("Rdrain d 0 1g")
        control = [f"tran {CHARGE_RAMP_S / 1000:g} {CHARGE_RAMP_S:g} 0 {CHARGE_RAMP_S / 1000:g}",
                   "wrdata charge.txt v(a) i(vgate) i(vdrain)"]
        title = f"gate charge of {cell.name} and drain charge of its reset switch at {corner.name}"
        simulate(deck(title, corner, body, control), keep=Path(scratch) / "run")
        inverter, drain = read_charge(Path(scratch) / "run" / "charge.txt", corner.vdd)
    if reset is None:
        drain = ChargeCurve.none(corner.vdd)
    return inverter, drain


def gate_lines(stage: Stage, cell: Inverter, wiring: float, gate: str = "g") -> list[str]:
    """Units, wiring, inverter and reset switch of one floating gate; the nets are left to the caller."""
    lines = []
    number = 0
    for coupling in stage.couplings:
        for _ in range(coupling.units):
            lines.append(f"XC{number} {gate} {coupling.net} cap_cmim w={UNIT_SIDE_UM:g}u l={UNIT_SIDE_UM:g}u")
            number += 1
    lines += [f"CW {gate} 0 {wiring:g}",
              f"X1 {gate} y vdd 0 {cell.name}",
              reset_line("XR", gate, "ctl", stage.reset)]
    return lines


def reset_control(stage: Stage, vdd: float, at: float) -> str:
    """The reset switch's gate: on until `at`, then off within one edge."""
    on, off = (0.0, vdd) if stage.park == "VDD" else (vdd, 0.0)
    return f"Vctl ctl 0 pwl(0 {on:g} {at:g} {on:g} {at + RELEASE_EDGE_S:g} {off:g})"


@dataclass(frozen=True)
class Release:
    step: float
    unit: float


def release_step(stage: Stage, cell: Inverter, corner: Corner = TT, wiring: float = WIRING_F) -> Release:
    """Gate step when the reset switch opens with every input at its refresh level, and the unit's capacitance."""
    if stage.park is None:
        raise AnalysisError(f"{stage.title} has no reset switch")
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        body = [f".include {inverter_include(cell, Path(scratch))}",
                f"Vdd vdd 0 {corner.vdd:g}",
                *[f"V{coupling.net} {coupling.net} 0 {coupling.refresh * corner.vdd:g}" for coupling in stage.couplings],
                *gate_lines(stage, cell, wiring),
                reset_control(stage, corner.vdd, RELEASE_AT_S)]
        control = [f"tran 10p {RELEASE_READ_S:g} 0 10p",
                   f"meas tran parked find v(g) at={RELEASE_AT_S - 1e-9:g}",
                   f"meas tran released find v(g) at={RELEASE_READ_S:g}",
                   "let unit = @c.xc0.c1[capacitance]",
                   "echo unit_f = $&unit"]
        run = simulate(deck(f"release of the {stage.title} reset at {corner.name}", corner, body, control,
                            cap=corner.cap))
    for name in ("parked", "released", "unit_f"):
        if name not in run.measures:
            raise AnalysisError(f"release run of the {stage.title} printed no {name}")
    park = corner.vdd if stage.park == "VDD" else 0.0
    if abs(run.measures["parked"] - park) > 0.01:
        raise AnalysisError(f"the {stage.title} gate sat at {run.measures['parked']:.4f} V in refresh, not at {park:g} V")
    return Release(run.measures["released"] - run.measures["parked"], run.measures["unit_f"])


def rising_root(function, value: float, low: float, high: float, steps: int = 60) -> float:
    """Where a rising function reaches value, by bisection between low and high."""
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (middle, high) if function(middle) < value else (low, middle)
    return (low + high) / 2


@dataclass(frozen=True)
class GateModel:
    """Charge conservation on one floating gate between refresh and evaluation.

    The charge on the gate node is the sum over units of C (Vg - Vi), plus the inverter's gate charge and
    the off reset switch's drain charge from ngspice, plus the wiring C Vg. It is held from the moment the
    reset switch opens, which moves the gate by the release step.
    """

    stage: Stage
    vdd: float
    vm: float
    unit: float = 0.0
    wiring: float = 0.0
    inverter: ChargeCurve | None = None
    reset: ChargeCurve | None = None
    release: float = 0.0

    @property
    def park(self) -> float:
        return self.vdd if self.stage.park == "VDD" else 0.0

    def levels(self, step: Step | None, vin: float) -> dict[str, float]:
        if step is None:
            return {coupling.net: coupling.refresh * self.vdd for coupling in self.stage.couplings}
        levels = {net: level * self.vdd for net, level in step.levels}
        levels[self.stage.input] = vin
        missing = [coupling.net for coupling in self.stage.couplings if coupling.net not in levels]
        if missing:
            raise AnalysisError(f"{self.stage.title}, step {step.k}: no evaluation level for {', '.join(missing)}")
        return levels

    def charge(self, gate: float, levels: dict[str, float]) -> float:
        coupled = sum(coupling.units * self.unit * (gate - levels[coupling.net]) for coupling in self.stage.couplings)
        return coupled + self.inverter(gate) + self.reset(gate) + self.wiring * gate

    def held(self) -> float:
        return self.charge(self.park + self.release, self.levels(None, 0.0))

    def threshold(self, step: Step, vm: float | None = None) -> float:
        """VIN at which the gate reaches the switching point."""
        vm = self.vm if vm is None else vm
        if self.stage.park is None:
            return vm
        # the charge falls by C_in for each volt of VIN
        return (self.charge(vm, self.levels(step, 0.0)) - self.held()) / (self.stage.input_units * self.unit)

    def gate(self, step: Step, vin: float) -> float:
        """Gate voltage in evaluation at a given VIN."""
        if self.stage.park is None:
            return vin
        levels, held = self.levels(step, vin), self.held()
        low, high = float(self.inverter.volts[0]), float(self.inverter.volts[-1])
        if not self.charge(low, levels) <= held <= self.charge(high, levels):
            raise AnalysisError(f"{self.stage.title}: no gate voltage within the sweep holds the charge at "
                                f"VIN = {vin:.4f} V")
        return rising_root(lambda gate: self.charge(gate, levels), held, low, high)

    def input_gain(self, step: Step) -> float:
        """dVIN/dVg at the threshold, to refer a gate error to the input."""
        if self.stage.park is None:
            return 1.0
        delta = 1e-3
        slope = (self.charge(self.vm + delta, self.levels(step, 0.0))
                 - self.charge(self.vm - delta, self.levels(step, 0.0))) / (2 * delta)
        return slope / (self.stage.input_units * self.unit)

    def parasitics(self) -> dict[str, float]:
        """Wiring, reset switch and inverter gate as capacitances between the park level and VM."""
        if self.stage.park is None:
            return {}
        return {"wiring": self.wiring,
                "reset": self.reset.capacitance(min(self.park, self.vm), max(self.park, self.vm)),
                "gate": self.inverter.capacitance(min(self.park, self.vm), max(self.park, self.vm))}

    def with_vm(self, vm: float) -> "GateModel":
        return GateModel(self.stage, self.vdd, vm, self.unit, self.wiring, self.inverter, self.reset, self.release)


def gate_model(stage: Stage, cell: Inverter, vm: float, corner: Corner = TT, wiring: float = WIRING_F) -> GateModel:
    if stage.park is None:
        return GateModel(stage, corner.vdd, vm)
    inverter, reset = charge_sweep(cell, stage.reset, corner)
    release = release_step(stage, cell, corner, wiring)
    return GateModel(stage, corner.vdd, vm, release.unit, wiring, inverter, reset, release.step)


def target_vm(model: GateModel, step: Step) -> float:
    """Switching point that puts the step's threshold on k VDD/8."""
    ideal = step.k * model.vdd / TRANSITIONS
    if model.stage.park is None:
        return ideal
    low, high = 0.2 * model.vdd, 0.8 * model.vdd
    if not model.threshold(step, low) < ideal < model.threshold(step, high):
        raise AnalysisError(f"{model.stage.title}: no switching point between {low:.2f} and {high:.2f} V "
                            f"puts step {step.k} on {ideal:.4f} V")
    return rising_root(lambda vm: model.threshold(step, vm), ideal, low, high)


REFRESH_S = 250e-9
EVALUATION_S = 250e-9
SAMPLE_DELAY_S = 2e-9
INPUT_EDGE_S = 1e-9


def evaluated_gate(stage: Stage, cell: Inverter, step: Step, vin: float, corner: Corner = TT,
                   wiring: float = WIRING_F) -> float:
    """Gate voltage at the end of one schematic refresh and evaluation of a stage.

    The reset switch opens at the end of the refresh, the inputs move 2 ns later, and the gate is
    read after 250 ns of evaluation.
    """
    if stage.park is None:
        raise AnalysisError(f"{stage.title} has no floating gate")
    levels = dict(step.levels)
    levels[stage.input] = vin / corner.vdd
    moved = REFRESH_S + RELEASE_EDGE_S + SAMPLE_DELAY_S
    end = REFRESH_S + EVALUATION_S
    sources = []
    for coupling in stage.couplings:
        before, after = coupling.refresh * corner.vdd, levels[coupling.net] * corner.vdd
        sources.append(f"V{coupling.net} {coupling.net} 0 pwl(0 {before:g} {moved:g} {before:g} "
                       f"{moved + INPUT_EDGE_S:g} {after:g})")
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        body = [f".include {inverter_include(cell, Path(scratch))}",
                f"Vdd vdd 0 {corner.vdd:g}",
                *sources,
                *gate_lines(stage, cell, wiring),
                reset_control(stage, corner.vdd, REFRESH_S)]
        control = [f"tran 10p {end:g} 0 0.2n",
                   f"meas tran evaluated find v(g) at={end:g}"]
        run = simulate(deck(f"{stage.title} refresh and evaluation at {corner.name}", corner, body, control,
                            cap=corner.cap))
    if "evaluated" not in run.measures:
        raise AnalysisError(f"the {stage.title} transient printed no gate voltage")
    return run.measures["evaluated"]


def largest(errors: dict[str, float]) -> tuple[str, float]:
    """The entry of largest magnitude, keeping its sign."""
    if not errors:
        raise AnalysisError("no errors to compare")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


@dataclass
class StageResult:
    stage: Stage
    model: GateModel
    target: float
    thresholds: dict[int, float]

    def errors(self) -> dict[int, float]:
        return {k: value - k * self.model.vdd / TRANSITIONS for k, value in self.thresholds.items()}


@dataclass
class CellSizing:
    cell: Inverter
    target: float
    estimate: float
    stages: list[StageResult]
    iterations: int


def sized_inverter(cell: Inverter, pmos_w: float, vm: float) -> Inverter:
    pmos = Mos(cell.pmos.device, w=pmos_w, l=cell.pmos.l, fingers=cell.pmos.fingers)
    return Inverter(cell.name, nmos=cell.nmos, pmos=pmos, vm=round(vm, 3), source=cell.source)


def size_cell(cell: Inverter, stages: list[Stage], corner: Corner = TT, wiring: float = WIRING_F,
              limit: int = 6) -> CellSizing:
    """Pmos width of one inverter for the switching point its stages need at tt.

    The gate charge and the release step depend on the pmos, so the stages are modelled again
    with each new width until it stays on the same grid step.
    """
    current = cell
    for iteration in range(1, limit + 1):
        models = {stage.name: gate_model(stage, current, current.vm, corner, wiring) for stage in stages}
        targets = [target_vm(models[stage.name], step) for stage in stages for step in stage.steps]
        target = sum(targets) / len(targets)
        nmos = fit_at_switching_point(cell.nmos.device, cell.nmos.finger_w, cell.nmos.l, target, corner)
        nmos = SquareLaw(nmos.device, nmos.w, nmos.l, nmos.vt, nmos.kprime, cell.nmos.fingers)
        sizing = pmos_width(target, corner.vdd, nmos, cell.pmos.l,
                            lambda w, l: fit_at_switching_point(cell.pmos.device, w, l, target, corner),
                            start=current.pmos.w, fingers=cell.pmos.fingers)
        sized = sized_inverter(cell, sizing.w, target)
        if sized.pmos.w == current.pmos.w and iteration > 1:
            estimate = switching_point(corner.vdd, nmos, sizing.pmos)
            results = [StageResult(stage, models[stage.name].with_vm(estimate), target,
                                   {step.k: models[stage.name].threshold(step, estimate) for step in stage.steps})
                       for stage in stages]
            return CellSizing(sized, target, estimate, results, iteration)
        current = sized
    raise AnalysisError(f"{cell.name}: the pmos width did not settle in {limit} rounds")


# command line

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


# sizing report

REPORT = Path("doc/adc3_sizing.rst")
REPORT_COMMAND = "python -m dendrite.analysis report"
# the specification counts errors in LSB of 150 mV at every corner
LSB_V = 0.150


@dataclass
class CornerThresholds:
    corner: Corner
    vm: dict[str, float]
    thresholds: dict[tuple[str, int], float]


@dataclass
class SizingReport:
    cells: list[CellSizing]
    descriptions: dict[str, Inverter]
    swept: dict[str, float]
    transient: dict[tuple[str, int], float]
    grounded: float
    corners: list[CornerThresholds]


def stage_cells(stages=STAGES, folder: Path = Path("cells/primitives")) -> dict[str, Inverter]:
    cells = {}
    for name in dict.fromkeys(stage.cell for stage in stages):
        cell = load_all([folder / f"{name}.py"])[0]
        if not isinstance(cell, Inverter):
            raise AnalysisError(f"{cell.source}: {name} is not an inverter")
        cells[name] = cell
    return cells


def swept_vm(cell: Inverter, corner: Corner = TT) -> float:
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        return simulated_switching_point(inverter_include(cell, Path(scratch)), cell.name, corner)


def analyse(folder: Path = Path("cells/primitives"), corners=SPECIFIED_CORNERS) -> SizingReport:
    descriptions = stage_cells(STAGES, folder)
    cells = [size_cell(cell, [stage for stage in STAGES if stage.cell == name]) for name, cell in descriptions.items()]
    swept = {sizing.cell.name: swept_vm(sizing.cell) for sizing in cells}

    # the model at each predicted threshold, against a schematic transient of the same stage
    transient = {}
    for sizing in cells:
        for result in sizing.stages:
            if result.stage.park is None:
                continue
            for step in result.stage.steps:
                gate = evaluated_gate(result.stage, sizing.cell, step, result.thresholds[step.k])
                transient[result.stage.name, step.k] = (gate - swept[sizing.cell.name]) * result.model.input_gain(step)

    comparator = next(sizing for sizing in cells if sizing.cell.name == GROUNDED_REFERENCE.cell)
    grounded_model = gate_model(GROUNDED_REFERENCE, comparator.cell, comparator.estimate)
    grounded = grounded_model.threshold(GROUNDED_REFERENCE.steps[0])

    # DC-sweep VM at each corner in place of the tt square law
    spread = []
    for name in corners:
        corner = CORNERS[name]
        vm = {sizing.cell.name: swept_vm(sizing.cell, corner) for sizing in cells}
        thresholds = {}
        for sizing in cells:
            for result in sizing.stages:
                model = gate_model(result.stage, sizing.cell, vm[sizing.cell.name], corner)
                for step in result.stage.steps:
                    thresholds[result.stage.name, step.k] = model.threshold(step)
        spread.append(CornerThresholds(corner, vm, thresholds))
    return SizingReport(cells, descriptions, swept, transient, grounded, spread)


def differences(report: SizingReport) -> list[str]:
    """Descriptions whose sizes or target differ from the sizing."""
    lines = []
    for sizing in report.cells:
        held = report.descriptions[sizing.cell.name]
        for name in ("nmos", "pmos", "vm"):
            if getattr(held, name) != getattr(sizing.cell, name):
                lines.append(f"{held.source}: {name} is {getattr(held, name)}, the sizing gives "
                             f"{getattr(sizing.cell, name)}")
    return lines


def lsb(volts: float) -> float:
    return volts / LSB_V


def rst_table(title: str, header: list[str], rows: list[list[str]]) -> list[str]:
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def commit_line() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], capture_output=True, text=True, check=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True)
        version = subprocess.run([NGSPICE, "--version"], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise AnalysisError(f"can't name the commit and ngspice of this run: {error}") from None
    names = re.findall(r"ngspice-\S+", version.stdout)
    if not names:
        raise AnalysisError("ngspice --version names no version")
    changed = [line[3:] for line in status.stdout.splitlines() if line[3:] != str(REPORT)]
    where = head.stdout.strip() + (" with uncommitted changes" if changed else "")
    return f".. Generated by `{REPORT_COMMAND}` at commit {where}, {names[0]}; do not edit."


def format_report(report: SizingReport, first_line: str) -> str:
    vdd = TT.vdd
    by_stage = {result.stage.name: result for sizing in report.cells for result in sizing.stages}
    unit = next(result.model.unit for result in by_stage.values() if result.stage.park)
    out = [first_line, "",
           "============================",
           "Sizing of the adc3 inverters",
           "============================", "",
           "Every threshold of adc3 is the input at which a floating gate reaches the switching point of its "
           "inverter. We size each inverter so that its threshold lands on k·VDD/8 at tt, from charge "
           "conservation on the gate between refresh and evaluation. The charge on the gate node is the sum of "
           "C·(Vg − Vi) over its units, plus the inverter's gate charge and the off reset switch's drain charge, "
           "both taken from an ngspice ramp of the node with the inverter's output free, plus the wiring. It is "
           "held from the moment the reset switch opens, which moves the gate by the release step.", "",
           f"The unit is a {UNIT_SIDE_UM:g} um square of cap_cmim, {unit * 1e15:.2f} fF at cap_typ in ngspice "
           f"({unit_capacitance_by_hand() * 1e15:.2f} fF from the kit's area and perimeter terms). The wiring is "
           f"an estimate of {WIRING_F * 1e15:.1f} fF a gate until the stages are laid out and extracted. The reset "
           f"switches are minimum devices ({RESET_PMOS.w:g}/{RESET_PMOS.l:g} um pmos to VDD for the inverter stages, "
           f"{RESET_NMOS.w:g}/{RESET_NMOS.l:g} um nmos to ground for the Neurons), and their gates move in "
           f"{RELEASE_EDGE_S * 1e12:.0f} ps. The switching points come from the square law of `python -m "
           "dendrite.analysis`, with Vt and K' fitted at each device's own W and L around VDS = VM, and the pmos "
           "width is the 10 nm step that puts the estimate nearest the target.", ""]

    out += ["Inverters", "=========", ""]
    rows = []
    for sizing in report.cells:
        cell = sizing.cell
        stages = ", ".join(result.stage.title for result in sizing.stages)
        rows.append([f"``{cell.name}``", stages, f"{cell.nmos.w:.2f}/{cell.nmos.l:.2f}", f"{cell.pmos.w:.2f}/{cell.pmos.l:.2f}",
                     f"{sizing.target * 1e3:.2f}", f"{sizing.estimate * 1e3:.2f}",
                     f"{report.swept[cell.name] * 1e3:.2f}"])
    out += rst_table("Sizes at tt, 1.2 V, 27 °C (W/L in um, VM in mV)",
                     ["Cell", "Stages", "nmos", "pmos", "Target VM", "Square-law VM", "DC-sweep VM"], rows)
    out += ["The inverters 1/4 and 3/4 need the same switching point, because both park at VDD with the same "
            "units, so they share one cell. The half inverter reads Vin_up directly and is sized for VDD/2.", ""]

    out += ["Thresholds at tt", "================", "",
            "The predicted threshold uses the square-law VM of the drawn size. For the transient check, ngspice "
            "runs one schematic refresh and 250 ns evaluation of the stage with the input at the predicted "
            "threshold, and the column gives the distance between the gate and the DC-sweep VM of its inverter, "
            "referred to the input.", ""]
    rows, errors = [], {}
    for sizing in report.cells:
        for result in sizing.stages:
            for step in result.stage.steps:
                ideal = step.k * vdd / TRANSITIONS
                error = result.thresholds[step.k] - ideal
                errors[f"{result.stage.title}, t{step.k}"] = error
                check = report.transient.get((result.stage.name, step.k))
                rows.append([result.stage.title, f"t{step.k}", f"{ideal * 1e3:.2f}",
                             f"{result.thresholds[step.k] * 1e3:.2f}", f"{error * 1e3:+.2f}",
                             f"{lsb(error):+.3f}", "none" if check is None else f"{check * 1e3:+.2f}"])
    out += rst_table("Input thresholds at tt (mV, and LSB of 150 mV)",
                     ["Stage", "Step", "Ideal", "Predicted", "Error", "Error (LSB)", "Transient check"], rows)
    name, worst = largest(errors)
    out += [f"The largest predicted error at tt is {worst * 1e3:+.2f} mV ({lsb(worst):+.3f} LSB), at {name}.", ""]

    rows = []
    for result in by_stage.values():
        if result.stage.park is None:
            continue
        parts = result.model.parasitics()
        total = sum(parts.values())
        rows.append([result.stage.title, result.stage.park, f"{result.model.release * 1e3:+.3f}",
                     f"{parts['wiring'] * 1e15:.2f}", f"{parts['reset'] * 1e15:.2f}", f"{parts['gate'] * 1e15:.2f}",
                     f"{total * 1e15:.2f}", f"{total / result.model.unit:.3f}"])
    out += ["Parasitics and release", "======================", "",
            "Each part of the parasitic is given as its charge over voltage between the park level and the "
            "switching point, so the inverter's part includes the Miller charge of its moving output. The "
            "budget for a floating gate is 2.5 fF.", ""]
    out += rst_table("Floating-gate parasitic at tt, before layout (fF)",
                     ["Stage", "Park", "Release step (mV)", "Wiring", "Reset switch", "Inverter gate", "Total Cp",
                      "Cp/C"], rows)

    out += ["Shared steps before the encoder", "===============================", "",
            "Two circuits decide each of t2 and t6, and the encoder puts the step at the later of the two. The "
            "distance between them is printed here for tt and, below, for the corners.", ""]
    rows = []
    for k, first, second in SHARED_STEPS:
        a, b = by_stage[first].thresholds[k], by_stage[second].thresholds[k]
        rows.append([f"t{k}", f"{by_stage[first].stage.title}: {a * 1e3:.2f}",
                     f"{by_stage[second].stage.title}: {b * 1e3:.2f}", f"{(b - a) * 1e3:+.2f}"])
    out += rst_table("Shared steps at tt (mV)", ["Step", "First circuit", "Second circuit", "Second − first"], rows)

    three = by_stage["three_quarter"].thresholds[6]
    out += ["Reference of the inverter 3/4", "=============================", "",
            f"Its reference unit is driven from VDD in refresh to ground in evaluation, which puts the threshold at "
            f"{three * 1e3:.2f} mV. Tied to ground in both phases, the unit would only load the gate, and the same "
            f"inverter would switch at {report.grounded * 1e3:.2f} mV, next to the {vdd / 4 * 1e3:.0f} mV of the "
            "inverter 1/4.", ""]

    out += ["Corners", "=======", "",
            "The same charge model at each corner of the specification, with the charge sweep and release step "
            "rerun there and the DC-sweep VM of each inverter in place of the square law. The errors are against "
            "k·VDD/8 at the corner's own supply, in LSB of 150 mV. Nothing here is extracted or mismatched.", ""]
    header = ["Stage", "Step"] + [spread.corner.name for spread in report.corners]
    rows, corner_errors = [], {}
    for sizing in report.cells:
        for result in sizing.stages:
            for step in result.stage.steps:
                row = [result.stage.title, f"t{step.k}"]
                for spread in report.corners:
                    cvdd = spread.corner.vdd
                    error = spread.thresholds[result.stage.name, step.k] - step.k * cvdd / TRANSITIONS
                    corner_errors[f"{result.stage.title}, t{step.k}, {spread.corner.name}"] = lsb(error)
                    row.append(f"{lsb(error):+.3f}")
                rows.append(row)
    out += rst_table("Threshold errors at the corners (LSB)", header, rows)
    rows = []
    for k, first, second in SHARED_STEPS:
        row = [f"t{k}", f"{by_stage[second].stage.title} − {by_stage[first].stage.title}"]
        for spread in report.corners:
            row.append(f"{(spread.thresholds[second, k] - spread.thresholds[first, k]) * 1e3:+.2f}")
        rows.append(row)
    out += rst_table("Distance between the two circuits of a shared step (mV)",
                     ["Step", "Circuits"] + [spread.corner.name for spread in report.corners], rows)
    name, worst = largest(corner_errors)
    out += [f"The largest error over the corners is {worst:+.3f} LSB, at {name}.", ""]
    return "\n".join(out)


def report_command(args) -> int:
    report = analyse(Path(args.cells), args.corners)
    for sizing in report.cells:
        print(f"{sizing.cell.name}: pmos {sizing.cell.pmos.w:g}/{sizing.cell.pmos.l:g} um, "
              f"target VM {sizing.target * 1e3:.2f} mV, estimate {sizing.estimate * 1e3:.2f} mV, "
              f"DC sweep {report.swept[sizing.cell.name] * 1e3:.2f} mV")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(format_report(report, commit_line()))
    print(f"wrote {args.out}")
    stale = differences(report)
    for line in stale:
        print(f"error: {line}", file=sys.stderr)
    return 1 if stale else 0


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
