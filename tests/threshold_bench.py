"""Runs a threshold bench on stand-in blocks as signoff would, and its post script."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class BenchFailed(Exception):
    pass


def post(script: Path, folder: Path | None) -> tuple[int, dict[str, float], str]:
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, str(script)], cwd=ROOT, env=environment, capture_output=True, text=True)
    figures = {}
    for name, value in FIGURE.findall(done.stdout):
        assert name not in figures, f"{name} printed twice"
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def run_bench(deck: Path, script: Path, folder: Path, cells: list[Path],
              vdd: float = 1.2) -> tuple[int, dict[str, float], str]:
    program = shutil.which("ngspice")
    if program is None:
        pytest.fail("ngspice is not on PATH")

    # signoff's header in place of the title line, without models
    header = ["* test run", ".option seed=1", ".temp 27", f".param vdd={vdd}"]
    header += [f".include {path}" for path in cells]
    text = "\n".join(header) + "\n" + deck.read_text().split("\n", 1)[1]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)

    # ngspice exits 0 after most errors in .control, so its messages are read as well
    output = done.stdout + done.stderr
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise BenchFailed("\n".join(errors) or output[-2000:])

    # the deck's own log must hold nothing that reads as a figure
    assert not FIGURE.findall(done.stdout), FIGURE.findall(done.stdout)
    return post(script, folder)
