"""Merge per-cell results into one written library (the `make` merge target, `make sample`, the
corners, `make library`, the path's library).

Merging goes through the per-cell models (<cell>.json beside each <cell>.lib) and the one writer,
so the merged library and the per-cell files cannot drift apart.  It is also where a model that
misses an accuracy gate leaves the written library: every model GAPS.md lists under "Left out of the
written libraries" for this (library, corner, netlist kind) is left out, named in a comment of the
file's header with its misses; `written_problems` checks a written file against that rule.
"""
from __future__ import annotations

import re
from pathlib import Path

from .. import kit
from ..errors import JaggedpinError, MissingInput
from ..model import load
from ..paths import characterize_command, merged_path, out_dir, require_results
from ..report import gaps
from .write import library_name, write_library


class MergeError(JaggedpinError):
    """A per-cell result belongs to another netlist kind, or nothing is left to write (a missing one
    is errors.MissingInput)."""


def written(cells: list[str], lib: str, corner: str, kind: str,
            left: list[gaps.LeftOut] | None = None) -> tuple[list[str], list[gaps.LeftOut]]:
    """cells (full names) split into those a written library holds and the rows of those GAPS.md
    leaves out of it, in the order given."""
    out = gaps.left_out_of(lib, corner, kind, left)
    return [c for c in cells if c not in out], [out[c] for c in cells if c in out]


def left_out_note(rows: list[gaps.LeftOut]) -> str:
    """One line naming the left-out models and their misses ("" when none)."""
    if not rows:
        return ""
    return (f"left out ({gaps.LEFT_OUT}, GAPS.md): " +
            "; ".join(f"{r.cell.split('__')[-1]} ({', '.join(m.text() for m in r.misses)})" for r in rows))


def merge(cells: list[str] | None, lib: str, corner: str, kind: str = "rc",
          build: Path | str = "build", output: Path | str | None = None,
          left: list[gaps.LeftOut] | None = None) -> Path:
    """Write the merged library of `cells` (all characterised cells when None), without the models
    GAPS.md leaves out (left: its rows, GAPS.md's by default)."""
    folder = out_dir(Path(build), lib, corner, kind)
    # all: the models only, not <cell>.stats.json or <cell>.error.json beside them
    paths = require_results(cells, lib, corner, kind, build) if cells else sorted(
        p for p in folder.glob("*.json") if not p.name.endswith((".stats.json", ".error.json")))
    if not paths:
        raise MissingInput(f"missing {folder}/<cell>.json: no cell characterised; run "
                           f"`{characterize_command(['<cells>'], lib, corner, kind, build)}` first")
    models = [load(p) for p in paths]
    for m in models:
        if (m.netlist or "rc") != kind:
            raise MergeError(f"{m.name}: a {m.netlist} model in the {kind} folder {folder}")
    keep, dropped = written([m.name for m in models], lib, corner, kind, left)
    if not keep:
        raise MergeError(f"{lib} {corner} {kind}: every model asked for is left out ({left_out_note(dropped)})")
    header = kit.header(lib, corner)
    name = library_name(header) + ("" if kind == "rc" else f"_{kind}")
    note = left_out_note(dropped)
    return write_library([m for m in models if m.name in keep], header,
                         Path(output) if output else merged_path(lib, corner, kind, build), name,
                         notes=(note,) if note else ())


_CELL = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)


def written_problems(path: Path, cells: list[str], lib: str, corner: str, kind: str,
                     left: list[gaps.LeftOut] | None = None) -> list[str]:
    """What is wrong with a written library made of `cells` (full names): a model GAPS.md leaves out
    that it holds, a cell asked for and not left out that it lacks, a cell it holds that was not asked
    for.  An empty list: it holds exactly the models that are not left out."""
    held = _CELL.findall(Path(path).read_text())
    keep, dropped = written(cells, lib, corner, kind, left)
    found = [f"{path.name} holds {c}, which GAPS.md leaves out ({', '.join(m.gate for m in r.misses)})"
             for r in dropped for c in [r.cell] if c in held]
    found += [f"{path.name} lacks {c}, characterised and not left out" for c in keep if c not in held]
    found += [f"{path.name} holds {c}, not among the cells asked for" for c in held if c not in cells]
    return found
