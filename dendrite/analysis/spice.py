"""ngspice runs and the corners of the specification."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..description import KIT, Inverter

NGSPICE = "ngspice"


class AnalysisError(RuntimeError):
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


def inverter_include(cell: Inverter, folder: Path) -> Path:
    from .. import netlist

    path = folder / f"{cell.name}.spice"
    path.write_text(netlist.subcircuit(cell))
    return path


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
