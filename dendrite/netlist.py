"""SPICE subcircuits of the cell descriptions, written through Jinja2."""

from __future__ import annotations

from pathlib import Path

import jinja2

from .description import Cell

TEMPLATES = Path(__file__).parent / "templates"


def um(value: float) -> str:
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def environment() -> jinja2.Environment:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                             undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    env.globals["um"] = um
    return env


def subcircuit(cell: Cell) -> str:
    text = environment().get_template(f"{cell.family}.spice.j2").render(cell=cell)
    if not text.endswith("\n"):
        text += "\n"
    return text
