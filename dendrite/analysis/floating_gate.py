"""Floating gates of adc3: charge conservation from refresh to evaluation, and its thresholds."""

from __future__ import annotations

import dataclasses
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..description import Inverter, Mos
from .spice import TT, AnalysisError, Corner, deck, inverter_include, read_wrdata, simulate

UNIT_SIDE_UM = 5.8
# cap_cmim of the kit: area and perimeter terms at cap_typ, for the hand value of a unit
MIM_AREA_F_PER_UM2 = 1.5e-15
MIM_PERIMETER_F_PER_UM = 40e-18
# Wiring on a floating gate of a stage not yet extracted: about 0.3 fF of via stack and
# 0.2 fF of top-plate straps in the gap of the array, all to ground.
WIRING_F = 0.5e-15
ESTIMATE = (("vss", WIRING_F),)
# nets that load a gate besides its couplings, and their node in the model's decks
FIXED_NETS = {"vss": "0", "vdd": "vdd", "output": "y", "reset": "ctl", "sample": "sample"}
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
    # the laid-out stage, and the model's name for each of its nets
    block: str | None = None
    nets: tuple[tuple[str, str], ...] = ()
    # the block's array, and the model net on each of its terminals; the unit terminals take the
    # couplings in order
    array: str | None = None
    array_nets: tuple[tuple[str, str], ...] = ()

    @property
    def reset(self) -> Mos | None:
        return {"VDD": RESET_PMOS, "VSS": RESET_NMOS, None: None}[self.park]

    @property
    def input_units(self) -> int:
        return sum(coupling.units for coupling in self.couplings if coupling.net == self.input)

    def unit_nets(self) -> dict[str, int]:
        """Units of the laid-out stage on each model net, from its array's terminals."""
        terminals = [net for terminal, net in self.array_nets if terminal != "VSS"]
        if len(terminals) != len(self.couplings):
            raise AnalysisError(f"{self.title}: {len(terminals)} unit terminals on {self.array} for "
                                f"{len(self.couplings)} couplings")
        found = {}
        for net, coupling in zip(terminals, self.couplings):
            found[net] = found.get(net, 0) + coupling.units
        return found


# The 1/4 stage has its reference unit on VDD, so its extracted gate sees no reference net.
STAGES = (
    Stage("quarter", "inverter 1/4", "inverter_comparator", "VDD", "vin_up",
          (Coupling("vin_up", 2, 1.0), Coupling("reference", 1, 1.0)),
          (Step(2, (("reference", 1.0),)),),
          "quarter_inverter",
          (("VIN_UP", "vin_up"), ("VDD", "vdd"), ("VSS", "vss"), ("OUT", "output"), ("RESETB", "reset")),
          "cmim_array_2_1", (("A", "vin_up"), ("B", "vdd"), ("VSS", "vss"))),
    Stage("three_quarter", "inverter 3/4", "inverter_comparator", "VDD", "vin_up",
          (Coupling("vin_up", 2, 1.0), Coupling("reference", 1, 1.0)),
          (Step(6, (("reference", 0.0),)),),
          "three_quarter_inverter",
          (("VIN_UP", "vin_up"), ("REFERENCE", "reference"), ("SAMPLE", "sample"), ("VDD", "vdd"), ("VSS", "vss"),
           ("OUT", "output"), ("RESETB", "reset")),
          "cmim_array_2_1", (("A", "vin_up"), ("B", "reference"), ("VSS", "vss"))),
    Stage("half", "half inverter", "inverter_half", None, "vin_up", (), (Step(4),)),
    Stage("neuron1", "Neuron.1", "inverter_neuron1", "VSS", "vin_down",
          (Coupling("vin_down", 2, 0.0), Coupling("v12b", 1, 0.0)),
          (Step(2, (("v12b", 1.0),)), Step(6, (("v12b", 0.0),))),
          "neuron1",
          (("VIN_DOWN", "vin_down"), ("V12B", "v12b"), ("VDD", "vdd"), ("VSS", "vss"), ("OUT", "output"),
           ("RESET", "reset")),
          "cmim_array_2_1", (("A", "vin_down"), ("B", "v12b"), ("VSS", "vss"))),
    Stage("neuron0", "Neuron.0", "inverter_neuron0", "VSS", "vin_down",
          (Coupling("vin_down", 4, 0.0), Coupling("v14b", 1, 0.0), Coupling("v12b", 1, 0.0),
           Coupling("v34b", 1, 0.0)),
          (Step(1, (("v14b", 1.0), ("v12b", 1.0), ("v34b", 1.0))),
           Step(3, (("v14b", 0.0), ("v12b", 1.0), ("v34b", 1.0))),
           Step(5, (("v14b", 0.0), ("v12b", 0.0), ("v34b", 1.0))),
           Step(7, (("v14b", 0.0), ("v12b", 0.0), ("v34b", 0.0)))),
          "neuron0",
          (("VIN_DOWN", "vin_down"), ("V14B", "v14b"), ("V12B", "v12b"), ("V34B", "v34b"), ("VDD", "vdd"),
           ("VSS", "vss"), ("OUT", "output"), ("RESET", "reset")),
          "cmim_array_4_1_1_1", (("A", "vin_down"), ("B", "v14b"), ("C", "v12b"), ("D", "v34b"), ("VSS", "vss"))),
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


def wiring_node(net: str) -> str:
    return FIXED_NETS.get(net, net)


def check_wiring(stage: Stage, wiring) -> None:
    known = set(FIXED_NETS) | {coupling.net for coupling in stage.couplings}
    for net, farads in wiring:
        if net not in known:
            raise AnalysisError(f"{stage.title}: wiring to {net}, a net the model does not drive")
        if not farads >= 0:
            raise AnalysisError(f"{stage.title}: wiring of {farads} F to {net}")
    if "sample" in dict(wiring) and "sample" not in dict(stage.nets).values():
        raise AnalysisError(f"{stage.title} has no sampling phase on its gate")


def gate_lines(stage: Stage, cell: Inverter, wiring=ESTIMATE, gate: str = "g") -> list[str]:
    """Units, wiring, inverter and reset switch of one floating gate; the nets are left to the caller."""
    check_wiring(stage, wiring)
    lines = []
    number = 0
    for coupling in stage.couplings:
        for _ in range(coupling.units):
            lines.append(f"XC{number} {gate} {coupling.net} cap_cmim w={UNIT_SIDE_UM:g}u l={UNIT_SIDE_UM:g}u")
            number += 1
    lines += [f"CW{number} {gate} {wiring_node(net)} {farads:g}" for number, (net, farads) in enumerate(wiring)]
    lines += [f"X1 {gate} y vdd 0 {cell.name}",
              reset_line("XR", gate, "ctl", stage.reset)]
    return lines


def sample_source(wiring, vdd: float, at: float | None) -> list[str]:
    """The sampling phase, low in refresh and high from `at`, where the wiring reaches it."""
    if "sample" not in dict(wiring):
        return []
    if at is None:
        return ["Vsample sample 0 0"]
    return [f"Vsample sample 0 pwl(0 0 {at:g} 0 {at + RELEASE_EDGE_S:g} {vdd:g})"]


def reset_control(stage: Stage, vdd: float, at: float) -> str:
    """The reset switch's gate: on until `at`, then off within one edge."""
    on, off = (0.0, vdd) if stage.park == "VDD" else (vdd, 0.0)
    return f"Vctl ctl 0 pwl(0 {on:g} {at:g} {on:g} {at + RELEASE_EDGE_S:g} {off:g})"


@dataclass(frozen=True)
class Release:
    step: float
    unit: float


def release_step(stage: Stage, cell: Inverter, corner: Corner = TT, wiring=ESTIMATE,
                 unit_cap: str | None = None) -> Release:
    """Gate step when the reset switch opens with every input at its refresh level, and the unit's capacitance."""
    if stage.park is None:
        raise AnalysisError(f"{stage.title} has no reset switch")
    with tempfile.TemporaryDirectory(prefix="dendrite-") as scratch:
        body = [f".include {inverter_include(cell, Path(scratch))}",
                f"Vdd vdd 0 {corner.vdd:g}",
                *[f"V{coupling.net} {coupling.net} 0 {coupling.refresh * corner.vdd:g}" for coupling in stage.couplings],
                *sample_source(wiring, corner.vdd, None),
                *gate_lines(stage, cell, wiring),
                reset_control(stage, corner.vdd, RELEASE_AT_S)]
        control = [f"tran 10p {RELEASE_READ_S:g} 0 10p",
                   f"meas tran parked find v(g) at={RELEASE_AT_S - 1e-9:g}",
                   f"meas tran released find v(g) at={RELEASE_READ_S:g}",
                   "let unit = @c.xc0.c1[capacitance]",
                   "echo unit_f = $&unit"]
        run = simulate(deck(f"release of the {stage.title} reset at {corner.name}", corner, body, control,
                            cap=unit_cap or corner.cap))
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
    the off reset switch's drain charge from ngspice, plus the wiring to each net, C (Vg - Vnet). It is held
    from the moment the reset switch opens, which moves the gate by the release step. The reset switch's
    gate is then at its off level in both phases, and its edge enters only through the release step.
    The inverter's output sits at the rail opposite the park in refresh and at the switching point at the
    threshold, where it equals the gate, so in evaluation its wiring is taken to follow the gate.
    """

    stage: Stage
    vdd: float
    vm: float
    unit: float = 0.0
    wiring: tuple[tuple[str, float], ...] = ()
    inverter: ChargeCurve | None = None
    reset: ChargeCurve | None = None
    release: float = 0.0

    @property
    def park(self) -> float:
        return self.vdd if self.stage.park == "VDD" else 0.0

    def fixed_levels(self, evaluation: bool) -> dict[str, float | None]:
        return {"vss": 0.0, "vdd": self.vdd,
                "reset": self.vdd if self.stage.park == "VDD" else 0.0,
                "sample": self.vdd if evaluation else 0.0,
                "output": None if evaluation else self.vdd - self.park}

    def levels(self, step: Step | None, vin: float) -> dict[str, float | None]:
        if step is None:
            levels = {coupling.net: coupling.refresh * self.vdd for coupling in self.stage.couplings}
            return {**self.fixed_levels(False), **levels}
        levels = {net: level * self.vdd for net, level in step.levels}
        levels[self.stage.input] = vin
        missing = [coupling.net for coupling in self.stage.couplings if coupling.net not in levels]
        if missing:
            raise AnalysisError(f"{self.stage.title}, step {step.k}: no evaluation level for {', '.join(missing)}")
        return {**self.fixed_levels(True), **levels}

    def charge(self, gate: float, levels: dict[str, float | None]) -> float:
        coupled = sum(coupling.units * self.unit * (gate - levels[coupling.net]) for coupling in self.stage.couplings)
        wired = sum(farads * (gate - (gate if levels[net] is None else levels[net])) for net, farads in self.wiring)
        return coupled + wired + self.inverter(gate) + self.reset(gate)

    @property
    def input_capacitance(self) -> float:
        """The input's units and its wiring to the gate."""
        wired = sum(farads for net, farads in self.wiring if net == self.stage.input)
        return self.stage.input_units * self.unit + wired

    def held(self) -> float:
        return self.charge(self.park + self.release, self.levels(None, 0.0))

    def threshold(self, step: Step, vm: float | None = None) -> float:
        """VIN at which the gate reaches the switching point."""
        vm = self.vm if vm is None else vm
        if self.stage.park is None:
            return vm
        # the charge falls by C_in for each volt of VIN
        return (self.charge(vm, self.levels(step, 0.0)) - self.held()) / self.input_capacitance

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
        return slope / self.input_capacitance

    def parasitics(self) -> dict[str, float]:
        """Wiring, reset switch and inverter gate as capacitances between the park level and VM."""
        if self.stage.park is None:
            return {}
        return {"wiring": sum(farads for _, farads in self.wiring),
                "reset": self.reset.capacitance(min(self.park, self.vm), max(self.park, self.vm)),
                "gate": self.inverter.capacitance(min(self.park, self.vm), max(self.park, self.vm))}

    def with_vm(self, vm: float) -> "GateModel":
        return dataclasses.replace(self, vm=vm)


def gate_model(stage: Stage, cell: Inverter, vm: float, corner: Corner = TT, wiring=ESTIMATE,
               unit_cap: str | None = None) -> GateModel:
    """The model of one stage at a corner; unit_cap puts the units at another cap corner than the corner's."""
    if stage.park is None:
        return GateModel(stage, corner.vdd, vm)
    check_wiring(stage, wiring)
    inverter, reset = charge_sweep(cell, stage.reset, corner)
    release = release_step(stage, cell, corner, wiring, unit_cap)
    return GateModel(stage, corner.vdd, vm, release.unit, tuple(wiring), inverter, reset, release.step)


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
                   wiring=ESTIMATE) -> float:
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
                *sample_source(wiring, corner.vdd, moved),
                *gate_lines(stage, cell, wiring),
                reset_control(stage, corner.vdd, REFRESH_S)]
        control = [f"tran 10p {end:g} 0 0.2n",
                   f"meas tran evaluated find v(g) at={end:g}"]
        run = simulate(deck(f"{stage.title} refresh and evaluation at {corner.name}", corner, body, control,
                            cap=corner.cap))
    if "evaluated" not in run.measures:
        raise AnalysisError(f"the {stage.title} transient printed no gate voltage")
    return run.measures["evaluated"]
