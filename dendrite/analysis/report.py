"""The sizing report of the adc3 inverters: sizes, thresholds at tt and at the corners."""

from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..description import Inverter, load_all
from . import spice
from .floating_gate import (GROUNDED_REFERENCE, RELEASE_EDGE_S, RESET_NMOS, RESET_PMOS, SHARED_STEPS, STAGES,
                            TRANSITIONS, UNIT_SIDE_UM, WIRING_F, evaluated_gate, gate_model, unit_capacitance_by_hand)
from .sizing import CellSizing, size_cell
from .spice import CORNERS, SPECIFIED_CORNERS, TT, AnalysisError, Corner
from .squarelaw import swept_vm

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


def largest(errors: dict[str, float]) -> tuple[str, float]:
    """The entry of largest magnitude, keeping its sign."""
    if not errors:
        raise AnalysisError("no errors to compare")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, errors[name]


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
        version = subprocess.run([spice.NGSPICE, "--version"], capture_output=True, text=True, check=True)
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
