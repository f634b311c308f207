"""Fill a bench deck template (several cells wired together, or one bare device) and run it.

The cell decks (deck.py) hold one cell under test; the path and Elmore benches wire cells and
elements freely, so their text is given by the caller's template (templates/path.sp,
templates/elmore.sp) and this module adds only what every session needs: the point marker
before each analysis, `write` of the saved vectors, and the same checks as ngspice.run (plots
counted by their marker, the log searched for errors).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import deck, ngspice
from .raw import RawFileError, read_raw


@dataclass
class Analysis:
    """One analysis of a bench session: `alter` lines first, then the analysis, then the saves."""
    label: str
    line: str                                     # e.g. "tran 1e-12 4e-9 0 1e-12" or "op"
    save: list[str]
    alters: list[str] = field(default_factory=list)


def num(x: float) -> str:
    return f"{x:.9g}"


def pwl(points) -> str:
    return " ".join(f"{num(t)} {num(v)}" for t, v in points)


def commands(analyses: list[Analysis]) -> str:
    out = []
    for k, a in enumerate(analyses):
        out += [f"* {a.label}", f"alter {deck.MARKER} = {k}", *a.alters, a.line,
                f"write {{raw}} v({deck.MARKER_NODE}) {' '.join(a.save)}", "destroy all"]
    return "\n".join(out)


def render(template: str, fields: dict, analyses: list[Analysis]) -> str:
    return Template((deck.TEMPLATES / template).read_text()).substitute(
        **fields, marker=deck.MARKER, marker_node=deck.MARKER_NODE, commands=commands(analyses))


def run(template: str, fields: dict, analyses: list[Analysis], workdir: Path, name: str,
        what: str, timeout: float = 1800) -> tuple[list, float]:
    """Write <workdir>/<name>.sp, run ngspice -b, return (plots, seconds); plot k is analysis k.
    Fails naming `what` and the analysis it stopped at."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(ngspice.SPICEINIT)
    raw, sp, lg = workdir / f"{name}.raw", workdir / f"{name}.sp", workdir / f"{name}.log"
    if raw.exists():
        raw.unlink()
    sp.write_text(render(template, fields, analyses).replace("{raw}", raw.name))
    t0 = time.perf_counter()
    out = ngspice._execute(sp, workdir, timeout, len(analyses), None, what)
    seconds = time.perf_counter() - t0
    lg.write_text(out.text)
    try:
        plots, read_error = (read_raw(raw) if raw.exists() else []), ""
    except RawFileError as e:
        plots, read_error = [], str(e)
    n = 0
    while n < len(plots) and n < len(analyses) and ngspice._marker(plots[n]) == n:
        n += 1
    errors = [m.group(0).strip() for m in ngspice._ERROR.finditer(out.text)]
    if n != len(analyses) or len(plots) != n or out.returncode != 0 or read_error or errors:
        where = analyses[n].label if n < len(analyses) else "after the last analysis"
        detail = "; ".join(errors[:3]) or read_error or f"exit code {out.returncode}"
        raise ngspice.SimulationError(f"{what}: ngspice failed at analysis {n} of {len(analyses)}: {where}: "
                                      f"{detail} (deck {sp}, log {lg})")
    return plots, seconds
