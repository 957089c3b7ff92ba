"""Pmos width of each floating-gate inverter for the thresholds of its stages."""

from __future__ import annotations

from dataclasses import dataclass

from ..description import Inverter, Mos
from .floating_gate import TRANSITIONS, WIRING_F, GateModel, Stage, gate_model, target_vm
from .spice import TT, AnalysisError, Corner
from .squarelaw import SquareLaw, fit_at_switching_point, pmos_width, switching_point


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
