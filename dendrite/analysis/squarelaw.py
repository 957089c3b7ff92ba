"""Square-law fits of the kit devices and the switching point of an inverter."""

from __future__ import annotations

import math
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..description import DEVICE_GRID_UM as GRID_UM, MIN_W_UM, Inverter, Mos
from .spice import TT, AnalysisError, Corner, deck, inverter_include, simulate

TABLE = Path(__file__).parents[1] / "squarelaw_tt.csv"
TABLE_COLUMNS = ("device", "w_um", "l_um", "vm_v", "vt_v", "kprime_ua_per_v2")
FIT_COMMAND = "python -m dendrite.analysis fit"
FIT_SPAN_V = 0.06
FIT_STEP_V = 0.005


class TableError(AnalysisError):
    pass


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


# DC sweep of an inverter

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


def swept_vm(cell: Inverter, corner: Corner = TT) -> float:
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        return simulated_switching_point(inverter_include(cell, Path(scratch)), cell.name, corner)


def swept_input_at(cell: Inverter, level: float, corner: Corner = TT) -> float:
    """Input at which the output of the DC sweep falls through a level, as a bench reading OUT decides."""
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        vin, vout = inverter_transfer(inverter_include(cell, Path(scratch)), cell.name, corner)
    return crossing(vin, vout - level)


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
