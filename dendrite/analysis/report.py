"""The sizing report of the adc3 inverters: sizes, thresholds at tt and at the corners."""

from __future__ import annotations

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import dataclasses

from ..description import Inverter, Mos, load_all
from . import spice
from .extracted import stage_own, stage_wiring
from .floating_gate import (ESTIMATE, GROUNDED_REFERENCE, RELEASE_EDGE_S, RESET_NMOS, RESET_PMOS, SHARED_STEPS,
                            STAGES, TRANSITIONS, UNIT_SIDE_UM, WIRING_F, Stage, evaluated_gate, gate_model, target_vm,
                            unit_capacitance_by_hand)
from .sizing import CellSizing, size_cell, sized_inverter
from .spice import CORNERS, SPECIFIED_CORNERS, TT, AnalysisError, Corner
from .squarelaw import swept_input_at, swept_vm

REPORT = Path("doc/adc3_sizing.rst")
REPORT_COMMAND = "python -m dendrite.analysis report"
# the specification counts errors in LSB of 150 mV at every corner
LSB_V = 0.150
EXTRACTED = Path("build/extracted")
# what the sizing can't take out of a laid-out stage, each part referred to the input
SMALL_LSB = 0.03
# nets that move once the charge is held, in the order of the report
MOVING = ("vin_up", "vin_down", "reference", "v14b", "v12b", "v34b", "sample", "output", "reset")
CROSSED_TEMPS = (-40, 125)
CAP_CORNERS = ("bcs", "wcs")
# the skewed corners, each at both temperatures, for the channel-length study
SKEWED = (("sf", 1.08), ("fs", 1.32))
LONGER_L_UM = 0.26


@dataclass
class CornerThresholds:
    corner: Corner
    vm: dict[str, float]
    thresholds: dict[tuple[str, int], float]


@dataclass
class ExtractedGate:
    """One laid-out stage's gate: its wiring in parts and what the sizing can't take out of it."""

    stage: Stage
    wiring: tuple[tuple[str, float], ...]
    own: dict[str, float]
    route: dict[str, float]
    gate: float
    switch: float
    # by step: threshold with the wiring to a moving net, less the threshold without it (V)
    moving_steps: dict[str, dict[int, float]]
    # by step: threshold with the units at a cap corner, less the threshold at cap_typ, the rest at tt (V)
    remainder_steps: dict[str, dict[int, float]]

    @property
    def moving(self) -> dict[str, float]:
        """Each moving net's figure at the step where it is largest."""
        return {net: largest(figures)[1] for net, figures in self.moving_steps.items()}

    @property
    def remainder(self) -> dict[str, float]:
        return {cap: largest(figures)[1] for cap, figures in self.remainder_steps.items()}


@dataclass
class SkewRow:
    label: str
    nmos: Mos
    pmos: Mos
    vm: dict[str, float]
    # at each skewed corner, its VM less the VM of tt devices at the same supply and temperature
    shift: dict[str, float]


@dataclass
class SizingReport:
    cells: list[CellSizing]
    descriptions: dict[str, Inverter]
    swept: dict[str, float]
    transient: dict[tuple[str, int], float]
    grounded: float
    corners: list[CornerThresholds]
    gates: list[ExtractedGate] = dataclasses.field(default_factory=list)
    crossed: list[CornerThresholds] = dataclasses.field(default_factory=list)
    skew: list[SkewRow] = dataclasses.field(default_factory=list)
    # the comparator's gate where its output falls through VDD/2, which the bench reads
    decided: float | None = None


def stage_cells(stages=STAGES, folder: Path = Path("cells/primitives")) -> dict[str, Inverter]:
    cells = {}
    for name in dict.fromkeys(stage.cell for stage in stages):
        cell = load_all([folder / f"{name}.py"])[0]
        if not isinstance(cell, Inverter):
            raise AnalysisError(f"{cell.source}: {name} is not an inverter")
        cells[name] = cell
    return cells


def block_net(stage: Stage, model: str) -> str:
    return {name: block for block, name in stage.nets}[model]


def extracted_gate(stage: Stage, cell: Inverter, vm: float, wiring, folder: Path, model=gate_model) -> ExtractedGate:
    """The parts of one extracted gate, and the thresholds moved by each part the sizing can't take out.

    model builds the gate model from gate_model's arguments.
    """
    own = stage_own(stage, folder)
    missing = sorted(set(own) - set(dict(wiring)))
    if missing:
        raise AnalysisError(f"{stage.block}: the array's top plate meets {', '.join(missing)}, "
                            "which the block's gate does not")
    route = {net: farads - own.get(net, 0.0) for net, farads in wiring}

    def thresholds(given, unit_cap=None):
        built = model(stage, cell, vm, TT, tuple(given), unit_cap=unit_cap)
        return built, {step.k: built.threshold(step) for step in stage.steps}

    full, base = thresholds(wiring)
    parts = full.parasitics()

    moving = {}
    for net in MOVING:
        if net in dict(wiring):
            _, without = thresholds(item for item in wiring if item[0] != net)
            moving[net] = {k: base[k] - without[k] for k in base}
    remainder = {}
    for cap in CAP_CORNERS:
        _, shifted = thresholds(wiring, cap)
        remainder[cap] = {k: shifted[k] - base[k] for k in base}
    return ExtractedGate(stage, tuple(wiring), own, route, parts["gate"], parts["reset"], moving, remainder)


def crossed_corners(corners) -> list[Corner]:
    """Each corner but tt at both ends of the temperature range."""
    crossed = []
    for name in corners:
        corner = CORNERS[name]
        if corner.process == "tt":
            continue
        for temp in CROSSED_TEMPS:
            crossed.append(dataclasses.replace(corner, name=f"{name}@{temp:g}", temp=temp))
    return crossed


def equal_vm_pmos(cell: Inverter, l: float, vm: float) -> Inverter:
    """The cell at channel length l for both devices, with the pmos width whose DC-sweep VM is nearest vm."""
    nmos = Mos(cell.nmos.device, w=cell.nmos.w, l=l, fingers=cell.nmos.fingers)
    trial = lambda width: Inverter(cell.name, nmos=nmos, pmos=Mos(cell.pmos.device, w=round(width, 2), l=l),
                                   vm=cell.vm, source=cell.source)
    low, high = 0.15, 4.0
    if not swept_vm(trial(low)) < vm < swept_vm(trial(high)):
        raise AnalysisError(f"{cell.name}: no pmos between {low} and {high} um at L = {l} um gives VM {vm:.4f} V")
    while high - low > 0.011:
        middle = round((low + high) / 2, 2)
        low, high = (middle, high) if swept_vm(trial(middle)) < vm else (low, middle)
    return min((trial(low), trial(high)), key=lambda candidate: abs(swept_vm(candidate) - vm))


def skew_study(cell: Inverter) -> list[SkewRow]:
    """DC-sweep VM of the comparator at the skewed corners, at its own channel length and a longer one."""
    tt_vm = swept_vm(cell)
    rows = []
    for label, candidate in (("drawn", cell), (f"L = {LONGER_L_UM:g} um", equal_vm_pmos(cell, LONGER_L_UM, tt_vm))):
        vm, shift = {"tt": swept_vm(candidate)}, {}
        for process, vdd in SKEWED:
            for temp in CROSSED_TEMPS:
                name = f"{process}@{temp:g}"
                vm[name] = swept_vm(candidate, Corner(name, process, vdd, temp))
                shift[name] = vm[name] - swept_vm(candidate, Corner(name, "tt", vdd, temp))
        rows.append(SkewRow(label, candidate.nmos, candidate.pmos, vm, shift))
    return rows


def analyse(folder: Path = Path("cells/primitives"), corners=SPECIFIED_CORNERS,
            extracted: Path = EXTRACTED) -> SizingReport:
    descriptions = stage_cells(STAGES, folder)
    wiring = {stage.name: stage_wiring(stage, extracted) for stage in STAGES if stage.block}
    cells = [size_cell(cell, [stage for stage in STAGES if stage.cell == name], wiring=wiring)
             for name, cell in descriptions.items()]
    swept = {sizing.cell.name: swept_vm(sizing.cell) for sizing in cells}

    # the model at each predicted threshold, against a schematic transient of the same stage
    transient = {}
    for sizing in cells:
        for result in sizing.stages:
            if result.stage.park is None:
                continue
            for step in result.stage.steps:
                gate = evaluated_gate(result.stage, sizing.cell, step, result.thresholds[step.k],
                                      wiring=wiring.get(result.stage.name, ESTIMATE))
                transient[result.stage.name, step.k] = (gate - swept[sizing.cell.name]) * result.model.input_gain(step)

    comparator = next(sizing for sizing in cells if sizing.cell.name == GROUNDED_REFERENCE.cell)
    # the 3/4 stage's own wiring, less the sampling phase, which a grounded unit does not need
    grounded_wiring = tuple(item for item in wiring["three_quarter"] if item[0] != "sample")
    grounded_model = gate_model(GROUNDED_REFERENCE, comparator.cell, comparator.estimate, TT, grounded_wiring)
    grounded = grounded_model.threshold(GROUNDED_REFERENCE.steps[0])
    gates = [extracted_gate(result.stage, sizing.cell, sizing.estimate, wiring[result.stage.name], extracted)
             for sizing in cells for result in sizing.stages if result.stage.block]

    # DC-sweep VM at each corner in place of the tt square law
    spread = [corner_thresholds(CORNERS[name], cells, wiring) for name in corners]
    laid_out = [sizing for sizing in cells if any(result.stage.block for result in sizing.stages)]
    crossed = [corner_thresholds(corner, laid_out, wiring) for corner in crossed_corners(corners)]
    return SizingReport(cells, descriptions, swept, transient, grounded, spread, gates, crossed,
                        skew_study(comparator.cell), swept_input_at(comparator.cell, TT.vdd / 2))


def corner_thresholds(corner: Corner, cells: list[CellSizing], wiring: dict) -> CornerThresholds:
    vm = {sizing.cell.name: swept_vm(sizing.cell, corner) for sizing in cells}
    thresholds = {}
    for sizing in cells:
        for result in sizing.stages:
            model = gate_model(result.stage, sizing.cell, vm[sizing.cell.name], corner,
                               wiring.get(result.stage.name, ESTIMATE))
            for step in result.stage.steps:
                thresholds[result.stage.name, step.k] = model.threshold(step)
    return CornerThresholds(corner, vm, thresholds)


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


def series(names: list[str]) -> str:
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def wiring_sources(by_stage) -> str:
    """Where the wiring of each floating gate comes from."""
    floating = [result.stage for result in by_stage.values() if result.stage.park]
    laid_out = [stage.title for stage in floating if stage.block]
    estimated = [stage.title for stage in floating if not stage.block]
    text = []
    if laid_out:
        text.append(f"The wiring on the floating gates of the {series(laid_out)} is read from their extracted "
                    "blocks, capacitor by capacitor and net by net.")
    if len(estimated) == 1:
        text.append(f"The {estimated[0]} is not laid out as a block yet, and its gate keeps an estimate of "
                    f"{WIRING_F * 1e15:.1f} fF to ground.")
    elif estimated:
        text.append(f"The {series(estimated)} are not laid out as blocks yet, and their gates keep an estimate "
                    f"of {WIRING_F * 1e15:.1f} fF each to ground.")
    return " ".join(text)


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
           f"({unit_capacitance_by_hand() * 1e15:.2f} fF from the kit's area and perimeter terms). "
           f"{wiring_sources(by_stage)} The reset "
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
    if report.decided is not None:
        comparator = next(sizing for sizing in report.cells if sizing.cell.name == GROUNDED_REFERENCE.cell)
        quarter = by_stage["quarter"]
        step = quarter.stage.steps[0]
        later = quarter.model.threshold(step, report.decided) - quarter.model.threshold(step, comparator.estimate)
        out += ["The stage_threshold bench decides where OUT falls through VDD/2 rather than at VM. The DC sweep "
                f"of ``{comparator.cell.name}`` puts that {(report.decided - report.swept[comparator.cell.name]) * 1e3:.2f} "
                f"mV of gate above its VM, so the bench reads the inverter 1/4 about {later * 1e3:.1f} mV above the "
                "prediction here.", ""]

    rows = []
    for result in by_stage.values():
        if result.stage.park is None:
            continue
        parts = result.model.parasitics()
        total = sum(parts.values())
        source = f"``{result.stage.block}``, extracted" if result.stage.block else "estimate"
        rows.append([result.stage.title, result.stage.park, f"{result.model.release * 1e3:+.3f}", source,
                     f"{parts['wiring'] * 1e15:.2f}", f"{parts['reset'] * 1e15:.2f}", f"{parts['gate'] * 1e15:.2f}",
                     f"{total * 1e15:.2f}", f"{total / result.model.unit:.3f}"])
    out += ["Parasitics and release", "======================", "",
            "Each part of the parasitic is given as its charge over voltage between the park level and the "
            "switching point, so the inverter's part includes the Miller charge of its moving output. A "
            "parasitic to a fixed rail is sized away with the switching point, so the total is not held to a "
            "budget. What the sizing can't take out is in the next section.", ""]
    out += rst_table("Floating-gate parasitic at tt (fF)",
                     ["Stage", "Park", "Release step (mV)", "Wiring from", "Wiring", "Reset switch", "Inverter gate",
                      "Total Cp", "Cp/C"], rows)
    out += extracted_section(report, by_stage)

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
            "k·VDD/8 at the corner's own supply, in LSB of 150 mV. Every gate keeps the wiring given above, and "
            "nothing here is mismatched.", ""]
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
    out += crossed_section(report)
    return "\n".join(out)


def called(title: str) -> str:
    """A stage's title as it reads in a sentence."""
    return title if title.startswith("Neuron") else f"the {title}"


def fixed_part(gate: ExtractedGate) -> float:
    """The parasitic that does not scale with the units: all but the wiring to the nets of the stage's units."""
    units = {coupling.net for coupling in gate.stage.couplings}
    return sum(farads for net, farads in gate.wiring if net not in units) + gate.gate + gate.switch


def sized_in(stage: Stage, net: str) -> bool:
    """Wiring that adds to a weight the sizing takes out at tt.

    That is the input's wiring, and in a stage of one step the wiring to any of its units' nets. In a
    stage of several steps, a regenerated input's wiring moves only the steps where that input is high.
    """
    units = {coupling.net for coupling in stage.couplings}
    return net == stage.input or (len(stage.steps) == 1 and net in units)


def verdict(volts: float) -> str:
    return "over" if abs(lsb(volts)) >= SMALL_LSB else "under"


def step_spread(figures: dict[int, float]) -> float:
    return max(figures.values()) - min(figures.values())


def extracted_section(report: SizingReport, by_stage) -> list[str]:
    gates = report.gates
    if not gates:
        return []
    out = ["Extracted gates", "===============", "",
           "Each gate's wiring is split into the array's own top plate and the gate route. The array's part is "
           "read from the extracted array alone (the cell named in the table of parts), with each terminal named "
           "by the net it meets in the stage, and the route is the rest of the block's wiring on the gate. The "
           "inverter's gate and the reset switch's junction are the charge-sweep parts of the table above.", ""]
    rows = []
    for gate in gates:
        for net, farads in gate.wiring:
            rows.append([gate.stage.title, block_net(gate.stage, net), f"{gate.own.get(net, 0.0) * 1e15:.2f}",
                         f"{gate.route[net] * 1e15:.2f}", f"{farads * 1e15:.2f}"])
    out += rst_table("Wiring of each gate at tt, by net (fF)", ["Stage", "Net", "Array", "Route", "Total"], rows)

    rows, targets = [], {}
    for gate in gates:
        result = by_stage[gate.stage.name]
        steps = [target_vm(result.model, step) for step in gate.stage.steps]
        targets[gate.stage.name] = sum(steps) / len(steps)
        total = sum(farads for _, farads in gate.wiring) + gate.gate + gate.switch
        rows.append([gate.stage.title, f"``{gate.stage.array}``", f"{sum(gate.own.values()) * 1e15:.2f}",
                     f"{sum(gate.route.values()) * 1e15:.2f}", f"{gate.gate * 1e15:.2f}",
                     f"{gate.switch * 1e15:.2f}", f"{total * 1e15:.2f}", f"{fixed_part(gate) * 1e15:.2f}",
                     f"{targets[gate.stage.name] * 1e3:.2f}"])
    out += rst_table("Parts of each gate at tt (fF), and the switching point each stage needs alone (mV)",
                     ["Stage", "Array", "Array's top plate", "Gate route", "Inverter gate", "Switch junction", "Total",
                      "Not scaling with the units", "Target VM"], rows)
    out += ["The part not scaling with the units leaves out the wiring to the nets of the stage's own units. "
            "A stage of several steps needs the mean of its steps' switching points, as in the sizing.", ""]
    by_cell = {}
    for gate in gates:
        by_cell.setdefault(gate.stage.cell, []).append(gate)
    for cell, shared in by_cell.items():
        if len(shared) != 2:
            continue
        first, second = shared
        apart = fixed_part(second) - fixed_part(first)
        target_apart = targets[second.stage.name] - targets[first.stage.name]
        out += [f"The {first.stage.title} and {second.stage.title} share ``{cell}``, sized for the mean of their "
                f"targets. Their parasitic that does not scale with the units differs by {apart * 1e15:+.2f} fF "
                f"({second.stage.title} less {first.stage.title}), and the switching points they need alone differ "
                f"by {target_apart * 1e3:+.2f} mV, so each stage sits {abs(target_apart) / 2 * 1e3:.2f} mV of "
                "switching point from its own target.", ""]

    out += ["What the sizing can't take out", "------------------------------", "",
            "A coupling to a net that moves once the charge is held acts at every threshold, and the part of the "
            "parasitic that does not scale with the units moves the threshold when the MIM corner moves the units. "
            f"Each is held under {SMALL_LSB:g} LSB at the input. The first is the threshold with the coupling less "
            "the threshold without it, at tt. The second is the threshold with the units at cap_bcs and "
            "cap_wcs less the threshold at cap_typ, with the devices and the supply at tt. Both are found at every "
            "step of a stage, and the table gives the step where each is largest.", "",
            "The wiring to the input (VIN_UP or VIN_DOWN) adds to the input's weight, and in a stage of one step "
            "the wiring to its other units' nets adds to theirs (REFERENCE in the inverter 3/4). The sizing takes "
            "these out at tt, so they are shown but not held to the limit, and their spread over the MIM corner is "
            "part of the second figure. A Neuron has several steps, and the wiring to one of its regenerated inputs "
            "(V14B, V12B or V34B) changes that input's weight alone, which moves some of its thresholds and not "
            "others. It is held to the limit like the couplings to OUT, RESETB and RESET.", ""]
    rows, over = [], []
    for gate in gates:
        for net, figures in gate.moving_steps.items():
            k, moved = largest(figures)
            limit = "sized in" if sized_in(gate.stage, net) else verdict(moved)
            rows.append([gate.stage.title, f"coupling to {block_net(gate.stage, net)}",
                         f"{dict(gate.wiring)[net] * 1e15:.3f}", f"t{k}", f"{moved * 1e3:+.2f}",
                         f"{lsb(moved):+.4f}", limit])
            if limit == "over":
                over.append(f"the coupling to {block_net(gate.stage, net)} of {called(gate.stage.title)}")
        for cap, figures in gate.remainder_steps.items():
            k, moved = largest(figures)
            rows.append([gate.stage.title, f"units at cap_{cap}", "", f"t{k}", f"{moved * 1e3:+.2f}",
                         f"{lsb(moved):+.4f}", verdict(moved)])
            if verdict(moved) == "over":
                over.append(f"{called(gate.stage.title)} with its units at cap_{cap}")
    out += rst_table(f"Threshold moved at the input, against {SMALL_LSB:g} LSB",
                     ["Stage", "Part", "Coupling (fF)", "Step", "Threshold (mV)", "Threshold (LSB)", "Limit"], rows)

    spreads = [(gate, step_spread(gate.moving_steps[gate.stage.input])) for gate in gates
               if len(gate.stage.steps) > 1 and gate.stage.input in gate.moving_steps]
    if spreads:
        apart = series([f"{spread * 1e3:.2f} mV ({lsb(spread):.4f} LSB) over the steps of {called(gate.stage.title)}"
                        for gate, spread in spreads])
        left = []
        for gate, _ in spreads:
            spread = step_spread(by_stage[gate.stage.name].errors())
            left.append(f"{spread * 1e3:.2f} mV ({lsb(spread):.4f} LSB) for {called(gate.stage.title)}")
        out += ["In a Neuron the wiring to VIN_DOWN also narrows the spacing of the steps, so its figure differs "
                f"from step to step, by {apart}. The wiring to the regenerated inputs widens the spacing again. "
                "One switching point can't take out what is left, which is the spread of the errors at tt over "
                f"the steps: {series(left)}.", ""]

    if over:
        out += [f"Over the limit: {', '.join(over)}.", ""]
        remainders = [gate for gate in gates if any(verdict(moved) == "over" for moved in gate.remainder.values())]
        for gate in remainders:
            units = {coupling.net for coupling in gate.stage.couplings}
            own = sum(farads for net, farads in gate.own.items() if net not in units)
            route = sum(farads for net, farads in gate.route.items() if net not in units)
            out += [f"On {called(gate.stage.title)} the part not scaling with the units is "
                    f"{fixed_part(gate) * 1e15:.2f} fF, of which {own * 1e15:.2f} fF is the array's own top plate, "
                    f"{route * 1e15:.2f} fF the gate route and {(gate.gate + gate.switch) * 1e15:.2f} fF the "
                    "devices.", ""]
    else:
        out += ["Every part is under the limit.", ""]
    return out


def crossed_section(report: SizingReport) -> list[str]:
    if not report.crossed:
        return []
    stages = [(result.stage, step) for sizing in report.cells for result in sizing.stages
              if result.stage.block for step in result.stage.steps]
    titles = {stage.name: stage.title for stage, _ in stages}
    error = lambda spread, stage, step: lsb(spread.thresholds[stage.name, step.k]
                                            - step.k * spread.corner.vdd / TRANSITIONS)
    out = ["Both temperatures of each corner", "================================", "",
           "The process, supply and MIM corner of each skewed and outer corner again, at −40 °C and at 125 °C, for "
           "the laid-out stages. Each threshold error is against k·VDD/8 at the corner's own supply (LSB).", ""]
    errors, rows = {}, []
    for stage, step in stages:
        row = [stage.title, f"t{step.k}"]
        for spread in report.crossed:
            errors[stage.name, step.k, spread.corner.name] = error(spread, stage, step)
            row.append(f"{errors[stage.name, step.k, spread.corner.name]:+.3f}")
        rows.append(row)
    out += rst_table("Threshold errors at both temperatures of each corner (LSB)",
                     ["Stage", "Step"] + [spread.corner.name for spread in report.crossed], rows)
    (name, k, corner), worst = largest(errors)
    out += [f"The largest is {worst:+.3f} LSB, at {titles[name]}, t{k}, {corner}.", ""]

    shared = [(k, first, second) for k, first, second in SHARED_STEPS if first in titles and second in titles]
    if shared:
        rows, distances = [], {}
        for k, first, second in shared:
            row = [f"t{k}", f"{titles[second]} − {titles[first]}"]
            for spread in report.crossed:
                distances[k, spread.corner.name] = spread.thresholds[second, k] - spread.thresholds[first, k]
                row.append(f"{distances[k, spread.corner.name] * 1e3:+.2f}")
            rows.append(row)
        out += rst_table("Distance between the two circuits of a shared step at both temperatures (mV)",
                         ["Step", "Circuits"] + [spread.corner.name for spread in report.crossed], rows)
        (k, corner), widest = largest(distances)
        out += [f"The widest distance is {widest * 1e3:+.2f} mV, at t{k}, {corner}.", ""]

    out += ["Skewed corners and channel length", "---------------------------------", "",
            "At sf and fs the nmos and pmos move apart, and the switching point moves with the difference of their "
            "thresholds. The overdrive at the switching point is set by the supply, because VM must sit near VDD/2 "
            "and only the low-voltage devices run from 1.2 V, so the free choice is the channel length. The table "
            "gives the DC-sweep VM of the drawn comparator and of the same cell at a longer channel, its pmos "
            "resized for the same VM at tt. Each skewed process is at its corner's supply (1.08 V for sf, 1.32 V "
            "for fs) and at both temperatures, and its column is the shift from the VM of tt devices at the same "
            "supply and temperature (mV).", ""]
    corners = list(report.skew[0].shift)
    rows = []
    for row in report.skew:
        rows.append([row.label, f"{row.nmos.w:.2f}/{row.nmos.l:.2f}", f"{row.pmos.w:.2f}/{row.pmos.l:.2f}",
                     f"{row.vm['tt'] * 1e3:.2f}"] + [f"{row.shift[name] * 1e3:+.2f}" for name in corners])
    out += rst_table("Comparator VM at tt, 1.2 V, 27 °C, and its shift at the skewed processes (mV)",
                     ["Cell", "nmos", "pmos", "tt"] + corners, rows)
    drawn, longer = report.skew
    spread = lambda row: max(abs(row.shift[name]) for name in corners)
    area = lambda row: row.nmos.w * row.nmos.l + row.pmos.w * row.pmos.l
    quarter = next(result for sizing in report.cells for result in sizing.stages if result.stage.name == "quarter")
    comparator = {result.stage.name for sizing in report.cells if sizing.cell.name == GROUNDED_REFERENCE.cell
                  for result in sizing.stages}
    _, comparator_worst = largest({key: value for key, value in errors.items() if key[0] in comparator})
    remainders = [abs(lsb(moved)) for gate in report.gates if gate.stage.name in comparator
                  for moved in gate.remainder.values()]
    corner_part = (f", which the MIM corners already turn into up to {max(remainders):.4f} LSB at the input"
                   if remainders else "")
    narrowed = spread(drawn) - spread(longer)
    at_input = lsb(narrowed * quarter.model.input_gain(quarter.stage.steps[0]))
    choice = (f"The longer channel narrows the worst shift by {narrowed * 1e3:.1f} mV, about {at_input:.3f} LSB at "
              f"the input, but it multiplies the gate area on the floating gate by {area(longer) / area(drawn):.1f}. "
              f"That gate charge adds to the part that does not scale with the units{corner_part}, and the drawn "
              f"cell keeps both temperatures of every corner within {abs(comparator_worst):.3f} LSB in the table "
              "above, so the drawn length is kept."
              if spread(longer) < spread(drawn) else
              "The longer channel does not narrow the worst shift, so the drawn length is kept.")
    out += [f"The worst shift is {spread(drawn) * 1e3:.1f} mV for the drawn cell and {spread(longer) * 1e3:.1f} mV at "
            f"L = {LONGER_L_UM:g} um. {choice}", ""]

    out += ["What is left for mismatch and drift", "-----------------------------------", ""]
    everywhere = dict(errors)
    for stage, step in stages:
        for spread in report.corners:
            everywhere[stage.name, step.k, spread.corner.name] = error(spread, stage, step)
    worst_of = {name: abs(largest({key: value for key, value in everywhere.items() if key[0] == name})[1])
                for name in titles}
    deciders = [name for name in titles if any(name in (first, second) for _, first, second in shared)]
    if shared:
        steps = series([f"t{k}" for k in dict.fromkeys(k for k, _, _ in shared)])
        reached = series([f"{worst_of[name]:.3f} LSB for {called(titles[name])}" for name in deciders])
        margin = 1 - max(worst_of[name] for name in deciders)
        out += [f"Each of {steps} is decided by two circuits, and the encoder puts the step at the later of the two, "
                "so the step's error is at most the larger of their errors and not their sum. Over the corners and "
                f"both temperatures of each, the largest error is {reached}, which leaves {margin:.3f} LSB of the "
                f"specification's 1 LSB on {steps} for mismatch and drift.", ""]
    for name in titles:
        if name in deciders:
            continue
        alone = series([f"t{step.k}" for stage, step in stages if stage.name == name])
        subject = called(titles[name])
        out += [f"{subject[0].upper()}{subject[1:]} alone decides {alone} and reaches {worst_of[name]:.3f} LSB over the same corners, which leaves "
                f"{1 - worst_of[name]:.3f} LSB on them.", ""]
    out += ["Neither mismatch nor the drift of a floating gate is modelled here, and these margins are what is left "
            "for them.", ""]
    return out


def report_command(args) -> int:
    report = analyse(Path(args.cells), args.corners, Path(args.extracted))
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
