"""The path study's gate (report.bounds.judge): each path figure (the fitted effort prediction, OpenSTA
on our Liberty, OpenSTA with our SDF; the path with its wire, OpenSTA with our SPEF, against ngspice
with the same wire) per edge against the whole-path ngspice run, within 10% (bounds.PATH).  A path
figure is an accuracy figure of no one model: over its bound it FAILs, and a GAPS.md row for it is
refused (GateError).  OpenSTA runs on the written library only: where a stage model is not written,
its figures are absent and the run's verdict (written.run_verdict, judge_run) stands for them.  The
real check (tests/test_path.py) and its just-past-the-limit table both call it."""
from __future__ import annotations

import math
from dataclasses import replace

from ...report import bounds, gaps
from . import flow, written

EDGES = ("rise", "fall")
# the gated figures, by the name their id carries
WHAT = {"effort": "effort (fitted g, p, tau)", "opensta": "OpenSTA on our Liberty", "sdf": "OpenSTA + our SDF",
        "wire": "the path with its wire: OpenSTA + our SPEF"}
OPENSTA = ("opensta", "sdf", "wire")        # the figures OpenSTA makes: only on the written library
# the ngspice run each figure is judged against (the path as timed; the wire's: the path with the same wire)
REFERENCE = {"wire": "ngspice_wire"}


def path_id(corner: str, lib: str, what: str, edge: str) -> str:
    """The id of one path figure (never a GAPS.md row: report.gaps.is_accuracy)."""
    return f"path/{corner}/{lib}/{what}/{edge}"


def delays(res: dict) -> dict[str, dict[str, float | None]]:
    """flow.run's gated figures per path edge (s): "ngspice" (the reference), "effort", and "opensta",
    "sdf" and "wire" (OpenSTA's default delay calculator with our SPEF; its reference "ngspice_wire",
    the path with the same wire) where OpenSTA ran; None where the flow has no figure (the effort
    prediction without fitted g, p, tau; an edge OpenSTA reported no path for)."""
    d = {"ngspice": {e: res["spice"][e]["delay"] for e in EDGES},
         "effort": {e: res["pred_fit"][e]["delay"] for e in EDGES}}
    if res["sta"] is not None:
        d["opensta"] = {e: res["sta"].delay.get(e) for e in EDGES}
        d["sdf"] = {e: res["sdf"]["liberty"]["sta"].delay.get(e) for e in EDGES}
        d["wire"] = {e: res["wire"]["sta"]["default"]["report"].delay.get(e) for e in EDGES}
        d["ngspice_wire"] = {e: res["wire"]["spice"][e]["delay"] for e in EDGES}
    return d


def _missing(what: str) -> str:
    """Why a figure can be absent, and what makes it."""
    if what == "effort":
        return (f"no fitted g, p, tau for every stage ({flow.effort_csv()} missing or without a stage's "
                "cell, pin and edge): `make effort` writes it")
    return "OpenSTA reported no path for this edge (its report lists why)"


def figure_verdict(corner: str, lib: str, what: str, edge: str, x: float | None, ref: float | None,
                   label: str | None = None) -> bounds.Verdict:
    """One path figure x against the whole-path ngspice delay ref (s): |x / ref - 1| * 100 within 10%,
    the signed error in the detail; no figure (None) FAILs, saying why it can be absent.  No reference
    is an error, not a verdict."""
    if ref is None or not math.isfinite(ref) or ref <= 0:
        raise bounds.GateError(f"path {corner} {lib} {edge}: no whole-path ngspice delay to judge against ({ref})")
    gid = path_id(corner, lib, what, edge)
    check = f"path {lib.split('_')[-1]} {corner} {edge}: {label or WHAT[what]} vs ngspice"
    if x is None:
        v = bounds.judge(gid, check, math.nan, bounds.PATH, detail="no figure")
        return replace(v, message=f"{gid}: {_missing(what)}")
    err = (x / ref - 1) * 100
    return bounds.judge(gid, check, abs(err), bounds.PATH, detail=f"{err:+.2f}%: {x * 1e12:.1f} ps vs {ref * 1e12:.1f} ps")


def verdicts(d: dict[str, dict[str, float | None]], corner: str, lib: str, why_not: str = "", *,
             run_rows: list[gaps.Gap] | None = None) -> list[bounds.Verdict]:
    """The path gate: first whether OpenSTA ran on the written library (why_not: written.why_not, "" when
    it ran; judged by written.run_verdict with run_rows, GAPS.md's rows by default), then each of WHAT per
    edge (d as delays() gives it) within 10% of its reference (REFERENCE): effort always, OpenSTA,
    OpenSTA+SDF and the wire's OpenSTA+SPEF only where OpenSTA ran.  A missing effort figure FAILs, naming
    the file and the make target that makes it; so does a missing OpenSTA figure of a run that ran."""
    ran = not why_not
    given = [w for w in OPENSTA if w in d]
    if (ran and len(given) != len(OPENSTA)) or (not ran and given):
        raise bounds.GateError(f"path {corner} {lib}: OpenSTA figures {given or 'none'} for a run that "
                               f"{'ran' if ran else 'did not run (' + why_not + ')'}")
    out = [written.run_verdict(lib, corner, why_not, rows=run_rows)]
    for what in WHAT:
        if what in d:
            ref = REFERENCE.get(what, "ngspice")
            if ref not in d:
                raise bounds.GateError(f"path {corner} {lib}: {what} figures without their reference ({ref})")
            out += [figure_verdict(corner, lib, what, edge, d[what].get(edge), d[ref].get(edge)) for edge in EDGES]
        elif what == "effort":
            raise bounds.GateError(f"path {corner} {lib}: no effort figures among the delays")
    return out


def lines(verdicts: list[bounds.Verdict]) -> list[str]:
    """The verdicts as the CLI prints them: check, figure, bound, result and why (a run's verdict: its
    result and why, which names the models not written)."""
    return [f"{v.check}: {v.result}  {v.message or v.detail}" if v.gap_id.startswith("notrun/") else
            f"{v.check}: {v.figure_text} (bound {v.bound.text()}) {v.result}" + (f"  {v.message}" if v.message else "")
            for v in verdicts]
