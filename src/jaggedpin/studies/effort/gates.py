"""The effort study's gate (report.bounds.judge): the linear fit's held-out worst error per (cell,
pin, output edge).  The real check (tests/test_effort.py) and its just-past-the-limit table call this
same function."""
from __future__ import annotations

import json
import math
from dataclasses import replace

import pandas as pd

from ...report import bounds


def holdout_id(lib: str, corner: str, cell: str, pin: str, edge: str) -> str:
    """The GAPS.md id of one fit's held-out figure (cell: full or short name)."""
    return f"effort/{lib}/{corner}/{cell.split('__')[-1]}/{pin}/{edge}"


def _worst_signed(holdout_err_pct) -> tuple[str, float] | None:
    """(f, signed error %) of the held-out point the fit misses most (fit.fit_cell's JSON column)."""
    errs = json.loads(holdout_err_pct) if isinstance(holdout_err_pct, str) else dict(holdout_err_pct or {})
    return max(errs.items(), key=lambda kv: abs(kv[1])) if errs else None


def holdout_verdicts(fits: pd.DataFrame, lib: str, corner: str) -> list[bounds.Verdict]:
    """The held-out gate: per row of fit.fit_cell (cell, pin, output edge), the worst |error| of the
    linear fit at the held-out loads against direct ngspice within 5% (bounds.EFFORT_HOLDOUT): an
    accuracy figure, never a gap.  A fit with no held-out point FAILs (nothing checked it); no fit at all
    is an error."""
    if fits.empty:
        raise bounds.GateError(f"effort held-out {lib} {corner}: no fit to judge")
    out = []
    for r in fits.itertuples():
        cell = r.cell.split("__")[-1]
        worst = _worst_signed(r.holdout_err_pct)
        gid = holdout_id(lib, corner, cell, r.pin, r.edge)
        v = bounds.judge(gid, f"effort held-out {lib.split('_')[-1]} {corner} {cell} {r.pin} {r.edge}",
                         r.holdout_max_err_pct, bounds.EFFORT_HOLDOUT,
                         detail=f"{worst[1]:+.2f}% at f={worst[0]}" if worst else "no held-out point",
                         rows=[])
        if not math.isfinite(v.figure):
            v = replace(v, message=f"{gid}: no held-out figure (held-out points: {list(r.holdout_f)}); "
                                   "the fit was checked at no load it did not see")
        out.append(v)
    return out
