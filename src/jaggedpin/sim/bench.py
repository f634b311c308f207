"""Fill a bench deck template (several cells wired together, or one bare device) and run it.

The cell decks (deck.py) hold one cell under test; the path, Elmore and effort benches wire cells
and elements freely, so their text is given by the caller's template (a file beside the study) and this module adds only what every session needs: the point marker
before each analysis and `write` of the saved vectors; sim.runner runs and checks it.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import runner
from .deck import TEMPLATES, num, pwl
from .runner import MARKER, MARKER_NODE


@dataclass
class Analysis:
    """One analysis of a bench session: `alter` lines first, then the analysis, then the saves."""
    label: str
    line: str                                     # e.g. "tran 1e-12 4e-9 0 1e-12" or "op"
    save: list[str]
    alters: list[str] = field(default_factory=list)


def commands(analyses: list[Analysis]) -> str:
    out = []
    for k, a in enumerate(analyses):
        out += [f"* {a.label}", f"alter {MARKER} = {k}", *a.alters, a.line,
                f"write {{raw}} v({MARKER_NODE}) {' '.join(a.save)}", "destroy all"]
    return "\n".join(out)


def render(template: Path | str, fields: dict, analyses: list[Analysis]) -> str:
    """The deck text: a template file (a path, or a name under sim/templates) with fields, marker and commands."""
    path = Path(template)
    if not path.is_absolute():
        path = TEMPLATES / path
    return Template(path.read_text()).substitute(
        **fields, marker=MARKER, marker_node=MARKER_NODE, commands=commands(analyses))


def run(template: Path | str, fields: dict, analyses: list[Analysis], workdir: Path, name: str,
        what: str, progress=None) -> tuple[list, float]:
    """Write <workdir>/<name>.sp from the template, run it (sim.runner), return (plots, seconds);
    plot k is analysis k.  Fails naming `what` and the analysis it stopped at."""
    res = runner.run(render(template, fields, analyses), workdir, name, [a.label for a in analyses], what,
                     progress)
    return res.plots, res.seconds
