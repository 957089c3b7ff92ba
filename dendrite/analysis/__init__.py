"""Hand analysis: square-law fits of the kit devices, inverter switching points and floating-gate thresholds."""

# Each name lives in its own module and is only imported here. A test that patches a name must
# patch that module (spice.NGSPICE, for one), because a patch on this package reaches no caller.
from .extracted import Extracted, ExtractionError, array_own, read_extracted, stage_own, stage_wiring
from .floating_gate import (ESTIMATE, GROUNDED_REFERENCE, RESET_NMOS, RESET_PMOS, SHARED_STEPS, STAGES, TRANSITIONS,
                            UNIT_SIDE_UM, WIRING_F, ChargeCurve, Coupling, GateModel, Release, Stage, Step,
                            charge_curves, charge_sweep, evaluated_gate, gate_model, read_charge, release_step,
                            reset_line, stage, target_vm, unit_capacitance_by_hand)
from .report import (REPORT, REPORT_COMMAND, CornerThresholds, SizingReport, analyse, commit_line, differences,
                     format_report, largest)
from .sizing import CellSizing, StageResult, size_cell, sized_inverter
from .spice import (CORNERS, SPECIFIED_CORNERS, TT, AnalysisError, Corner, Run, deck, inverter_include, kit_root,
                    read_measures, read_wrdata, simulate)
from .squarelaw import (TABLE, SquareLaw, Table, TableError, crossing, fit_at_switching_point, fit_device,
                        fit_square_law, format_table, nearest_on_grid, pmos_k_for, pmos_width, read_table,
                        simulated_switching_point, swept_input_at, swept_vm, switching_point)
