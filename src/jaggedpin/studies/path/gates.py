"""The path study's gate (report.bounds.judge): each path figure (the fitted effort prediction, OpenSTA
on our Liberty, OpenSTA with our SDF) per edge against the whole-path ngspice run, within 10%
(bounds.PATH).  The real check (tests/test_path.py) and its just-past-the-limit table both call it."""
from __future__ import annotations

import math
from dataclasses import replace

from ...report import bounds, gaps
from . import flow

EDGES = ("rise", "fall")
# the gated figures, by the name their GAPS.md id carries
WHAT = {"effort": "effort (fitted g, p, tau)", "opensta": "OpenSTA on our Liberty", "sdf": "OpenSTA + our SDF"}


def path_id(corner: str, lib: str, what: str, edge: str) -> str:
    """The GAPS.md id of one path figure."""
    return f"path/{corner}/{lib}/{what}/{edge}"


def delays(res: dict) -> dict[str, dict[str, float | None]]:
    """flow.run's gated figures per path edge (s): "ngspice" (the reference) and each of WHAT; None where
    the flow has no figure (the effort prediction without fitted g, p, tau)."""
    return {"ngspice": {e: res["spice"][e]["delay"] for e in EDGES},
            "effort": {e: res["pred_fit"][e]["delay"] for e in EDGES},
            "opensta": {e: res["sta"].delay.get(e) for e in EDGES},
            "sdf": {e: res["sdf"]["liberty"]["sta"].delay.get(e) for e in EDGES}}


def _missing(what: str) -> str:
    """Why a figure can be absent, and what makes it."""
    if what == "effort":
        return (f"no fitted g, p, tau for every stage ({flow.effort_csv()} missing or without a stage's "
                "cell, pin and edge): `make effort` writes it")
    return "OpenSTA reported no path for this edge (its report lists why)"


def verdicts(d: dict[str, dict[str, float | None]], corner: str, lib: str, *,
             rows: list[gaps.Gap] | None = None, margin: float | None = None) -> list[bounds.Verdict]:
    """The path gate: |delay / ngspice - 1| * 100 of each of WHAT per edge (d as delays() gives it)
    within 10%, or within its GAPS.md row's ceiling; the signed error in the detail.  A missing figure
    FAILs, naming the file and the make target that makes it."""
    out = []
    for what, label in WHAT.items():
        for edge in EDGES:
            ref, x = d["ngspice"][edge], d[what].get(edge)
            if not ref or not math.isfinite(ref) or ref <= 0:
                raise bounds.GateError(f"path {corner} {lib} {edge}: no whole-path ngspice delay to judge "
                                       f"against ({ref})")
            gid = path_id(corner, lib, what, edge)
            check = f"path {lib.split('_')[-1]} {corner} {edge}: {label} vs ngspice"
            if x is None:
                v = bounds.judge(gid, check, math.nan, bounds.PATH, detail="no figure", rows=rows, margin=margin)
                out.append(replace(v, message=f"{gid}: {_missing(what)}"))
                continue
            err = (x / ref - 1) * 100
            out.append(bounds.judge(gid, check, abs(err), bounds.PATH,
                                    detail=f"{err:+.2f}%: {x * 1e12:.1f} ps vs {ref * 1e12:.1f} ps",
                                    rows=rows, margin=margin))
    return out
