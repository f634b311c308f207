"""The accuracy gates of every model of a run, and which models a written library holds.

A model is one cell of one (library, corner, netlist kind).  Its gates are the median error per
output edge against the kit's tables (report.accuracy.edge_verdicts), each input pin's capacitance
(rc: report.accuracy.pincap_verdicts) and the worst error of each arc and table at off-grid points
against direct ngspice (check.playback.offgrid_verdicts).  Each per-cell Liberty's pin limits are judged
against the rule on its own tables (check.limits).  A model that misses any of them is left out
of every written library whole (a library that silently lacked one arc of a cell would make OpenSTA
drop the paths through it) and stands, with each miss, in GAPS.md's section "Left out of the written
libraries"; liberty.merge leaves it out.  A listed model is still characterised, compared and printed
with its figures every run: a listed miss this run did not judge FAILs, as does one it finds met.
"""
from __future__ import annotations

import re
from pathlib import Path

import pandas as pd

from ..check import limits, playback
from . import accuracy, bounds, gaps
from .format import md_table

# the gates `jaggedpin compare` judges, by the first part of their name (gaps.GATE_FORMS); the others,
# and who judges them
COMPARED = ("accuracy", "pincap", "offgrid", "ongrid", "constraint", "limits", "entries")
JUDGED_ELSEWHERE = {"clk-to-q": "`jaggedpin check`", "chains": "the committed chains, tests/test_release.py"}


def read_offgrid(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path) -> dict[str, pd.DataFrame]:
    """Per netlist kind, the off-grid playback rows of every cell (`make offgrid` writes them)."""
    return {k: playback.read_offgrid(cells, lib, corner, k, build) for k in kinds}


def read_entries(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path) -> dict[str, pd.DataFrame]:
    """Per netlist kind, the entry rows of every cell (`make offgrid` writes them with the timing rows)."""
    from ..check.verify import cell as vcell
    return {k: vcell.read_entries(cells, lib, corner, k, build) for k in kinds}


def model_verdicts(points: pd.DataFrame, offgrid: dict[str, pd.DataFrame], corner: str,
                   left: list[gaps.LeftOut] | None = None, margin: float | None = None,
                   median: bool = True, entries: dict[str, pd.DataFrame] | None = None) -> list[bounds.Verdict]:
    """Every gate of every model among the points (bounded netlist kinds only): accuracy per edge,
    pin capacitance per pin (rc) with the written models' median (median False: models that are not a
    written library of their own, as the path's stages), off-grid per arc and table."""
    kinds = [k for k in bounds.ACCURACY if k in set(points.netlist)]
    if not kinds:
        raise bounds.GateError(f"{corner}: no point of a bounded netlist kind ({', '.join(bounds.ACCURACY)})")
    out = accuracy.edge_verdicts(points[points.netlist.isin(kinds)], left, margin)
    out += accuracy.constraint_verdicts(points[points.netlist.isin(kinds)], left, margin)
    if "rc" in kinds:
        out += accuracy.pincap_verdicts(points, "rc", left, margin, median=median)
    for k in kinds:
        if k not in offgrid:
            raise bounds.GateError(f"{corner} {k}: no off-grid playback rows to judge")
        out += playback.offgrid_verdicts(offgrid[k], corner, k, left=left, margin=margin)
    if entries is not None:
        from ..check.verify import entries as ventries
        for k in kinds:
            if k not in entries:
                raise bounds.GateError(f"{corner} {k}: no entry rows to judge")
            out += ventries.verdicts(entries[k], corner, k, left=left, margin=margin)
    return out


def unjudged(verdicts: list[bounds.Verdict], cells: list[str], lib: str, corner: str, kinds: list[str],
             left: list[gaps.LeftOut] | None = None, judged: tuple[str, ...] = COMPARED) -> list[bounds.Verdict]:
    """A FAIL for each miss GAPS.md lists for these models (cells x kinds) among the gate kinds this run
    judges that no verdict judged: a listed figure nobody measured again is not a figure."""
    left = gaps.left_out() if left is None else left
    seen = {(v.model, v.gate) for v in verdicts}
    out = []
    for kind in kinds:
        for cell, row in gaps.left_out_of(lib, corner, kind, left).items():
            if cell not in cells:
                continue
            for m in row.misses:
                if m.gate.split("/", 1)[0] in judged and (row.model, m.gate) not in seen:
                    out.append(bounds.Verdict(f"{row.model}/{m.gate}", f"listed miss {row.model} {m.gate}", float("nan"),
                                              bounds.Bound(m.bound, m.unit), "FAIL", model=row.model, gate=m.gate,
                                              message=f"{row.model} {m.gate}: listed under '{gaps.LEFT_OUT}' "
                                                      f"({m.text()}) and not judged by this run"))
    return out


def judge_cells(cells: list[str], lib: str, corner: str, kinds: list[str], build: Path,
                left: list[gaps.LeftOut] | None = None, median: bool = True) -> list[bounds.Verdict]:
    """Every gate of the characterised models of cells x kinds (their points against the shipped
    tables and their off-grid playback, read from build/), and a FAIL for each listed miss no verdict
    judged: model_verdicts, the pin limits of each per-cell Liberty (check.limits) and unjudged together,
    for a run that has nothing else in hand."""
    points = accuracy.load_points(cells, lib, corner, kinds, build)
    vs = model_verdicts(points, read_offgrid(cells, lib, corner, kinds, build), corner, left, median=median,
                        entries=read_entries(cells, lib, corner, kinds, build))
    vs += limits.model_verdicts(cells, lib, corner, kinds, build, left)
    return vs + unjudged(vs, cells, lib, corner, kinds, left)


def by_model(verdicts: list[bounds.Verdict]) -> dict[str, list[bounds.Verdict]]:
    """Each model's verdicts, in the order the models first appear."""
    out: dict[str, list[bounds.Verdict]] = {}
    for v in verdicts:
        if v.model:
            out.setdefault(v.model, []).append(v)
    return out


def model_status(vs: list[bounds.Verdict]) -> str:
    """A model's state from its verdicts: written (every gate passes), left out (listed in GAPS.md with
    every miss), or FAIL."""
    if all(v.status == "pass" for v in vs):
        return "written"
    return "left out" if all(v.ok for v in vs) else "FAIL"


def cell_status(verdicts: list[bounds.Verdict], cells: list[str], lib: str, corner: str,
                kinds: list[str]) -> dict[str, str]:
    """Per cell, the state of each of its models (model_status) as the findings print it: "rc written,
    plain left out"; a model no verdict judged is "not judged"."""
    models = by_model(verdicts)
    out = {}
    for cell in cells:
        parts = []
        for kind in kinds:
            vs = models.get(gaps.model_id(lib, corner, kind, cell))
            status = model_status(vs) if vs else "not judged"
            if status == "written" and cell in gaps.left_out_of(lib, corner, kind):
                status = "left out"     # listed for a gate another run judges (JUDGED_ELSEWHERE)
            parts.append(f"{kind} {status}")
        out[cell] = ", ".join(parts)
    return out


def summary_lines(verdicts: list[bounds.Verdict]) -> list[str]:
    """The verdicts as `jaggedpin compare` prints them: every accuracy-per-edge verdict, each model's
    worst off-grid and pin-capacitance figure, and every verdict that is not a pass."""
    lines = []
    for model, vs in by_model(verdicts).items():
        status = model_status(vs)
        parts = [f"{v.gate.split('/')[1]} {v.figure:.1f}%" for v in vs if v.gate.startswith("accuracy/")]
        for kind, name in (("offgrid", "off-grid worst"), ("ongrid", "on-grid worst"), ("pincap", "pin capacitance worst")):
            mine = [v for v in vs if v.gate.startswith(kind + "/")]
            if mine:
                w = max(mine, key=lambda v: v.figure)
                parts.append(f"{name} {w.figure:.2f}% ({w.gate.split('/', 1)[1]})")
        lines.append(f"{model}: {status}: " + ", ".join(parts))
        lines += [f"  {v.check}: {v.figure_text} (bound {v.bound.text()}) {v.result}" + (f"  {v.message}" if v.message else "")
                  for v in vs if v.status != "pass"]
    lines += [f"{v.check}: {v.figure_text} (bound {v.bound.text()}) {v.result}" + (f"  {v.message}" if v.message else "")
              for v in verdicts if not v.model]
    return lines


def written_section(verdicts: list[bounds.Verdict], lib: str, corner: str, kinds: list[str]) -> list[str]:
    """release1.md's part on the written libraries: per netlist kind the models they hold and the
    models left out, each with the gates it misses (GAPS.md's section)."""
    models = by_model(verdicts)
    lines = ["## The written libraries", "",
             "A model (a cell of one netlist kind) is written into the merged library only when it meets every "
             "accuracy gate: the median error per output edge against the kit's tables, each input pin's "
             "capacitance (rc), and the worst error of each arc and table at off-grid points against direct "
             "ngspice. A model that misses any of them is left out whole and listed, with each miss, in "
             f"GAPS.md's section '{gaps.LEFT_OUT}'.", ""]
    rows = []
    for kind in kinds:
        listed = {gaps.model_id(lib, corner, kind, c): r for c, r in gaps.left_out_of(lib, corner, kind).items()}
        mine = {m: vs for m, vs in models.items() if m.split("/")[:3] == [lib, corner, kind]}
        held = [m.split("/")[3] for m, vs in mine.items() if m not in listed and all(v.status == "pass" for v in vs)]
        out = {}
        for m, vs in mine.items():
            bad = [f"{v.gate} {v.figure:.2f}% > {v.bound.value:g}%" if not v.bound.met(v.figure) else f"{v.gate} {v.status}"
                   for v in vs if v.status != "pass"]
            # a miss this run does not judge (a timed design's clock-to-Q: `jaggedpin check`), as listed
            bad += [f"{x.text()} (judged by {JUDGED_ELSEWHERE.get(x.gate.split('/')[0], 'another run')})"
                    for x in (listed[m].misses if m in listed else ()) if not x.gate.startswith(COMPARED)]
            if bad:
                out[m.split("/")[3]] = (bad, all(v.ok for v in vs))
        lines.append(f"- {kind}: {len(held)} written ({', '.join(held) or 'none'}); {len(out)} left out.")
        for cell, (bad, ok) in out.items():
            rows.append({"netlist": kind, "cell": cell, "misses": "; ".join(bad), "status": "left out" if ok else "FAIL"})
    lines.append("")
    if rows:
        lines += ["Left out (each a row of GAPS.md with its measured cause):", "", md_table(pd.DataFrame(rows)), ""]
    return lines


def left_out_rows(verdicts: list[bounds.Verdict], run: str, left: list[gaps.LeftOut] | None = None) -> list[str]:
    """GAPS.md rows ("Left out of the written libraries") for every model of the verdicts that misses a
    gate, with this run's figures: a listed model keeps its cause, a new one says none is measured yet."""
    left = {r.model: r for r in (gaps.left_out() if left is None else left)}
    out = []
    for model, vs in by_model(verdicts).items():
        misses = [v for v in vs if not v.bound.met(v.figure) and v.gate]
        if not misses:
            continue
        text = "; ".join(gaps.Miss(v.gate, round(v.figure, 2), v.bound.unit, v.bound.value, _note(v)).text()
                         for v in misses)
        cause = left[model].cause if model in left else "no cause measured yet"
        out.append(f"| {model} | {text} | {run} | {cause} |")
    return out


def _note(v: bounds.Verdict) -> str:
    """A miss's note in brackets: an off-grid figure's error in ps (a setup or hold table's: the file's
    value and ngspice's), a setup or hold table's signed median against the shipped one in ps."""
    if v.gate.startswith(("offgrid/", "ongrid/")):
        return _ps(v.detail)
    if v.gate.startswith("constraint/"):
        m = re.search(r"signed ([-+][0-9.]+ ps)", v.detail)
        return f"signed median {m.group(1)}" if m else ""
    return ""


def _ps(detail: str) -> str:
    """The "X ps" that opens an off-grid verdict's detail, and the table's index where the detail
    names it ("0.83 ps, index 17x17 at the cap": GAPS.md separates misses by ";"; "" when it has neither)."""
    head = detail.split(" at ", 1)[0]
    head = head if head.endswith(" ps") else ""
    index = detail.split("; index ", 1)[1] if "; index " in detail else ""
    return ", ".join(x for x in (head, f"index {index}" if index else "") if x)
