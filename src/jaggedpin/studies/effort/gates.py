"""The effort study's gates (report.bounds.judge): the linear fit's held-out worst error per (cell,
pin, output edge), and the planted bottom-NMOS-2L fault's move of g on its own pin.  The real check
(tests/test_effort.py) and its just-past-the-limit table call these same functions."""
from __future__ import annotations

import json
import math
from dataclasses import replace

import pandas as pd

from ...report import bounds, gaps
from .report import FAULT_CELL

FAULT = "bottom_nmos_2L"     # the planted fault (fit.fault_netlist): the stack's rail NMOS at twice its length


def holdout_id(lib: str, corner: str, cell: str, pin: str, edge: str) -> str:
    """The GAPS.md id of one fit's held-out figure (cell: full or short name)."""
    return f"effort/{lib}/{corner}/{cell.split('__')[-1]}/{pin}/{edge}"


def fault_id(lib: str, corner: str, cell: str, which: str) -> str:
    """The GAPS.md id of a planted-fault figure: which is `<pin>/<edge>/g`, `<pin>/<edge>/delay` or `most`."""
    return f"effort-fault/{lib}/{corner}/{cell.split('__')[-1]}/{FAULT}/{which}"


def _worst_signed(holdout_err_pct) -> tuple[str, float] | None:
    """(f, signed error %) of the held-out point the fit misses most (fit.fit_cell's JSON column)."""
    errs = json.loads(holdout_err_pct) if isinstance(holdout_err_pct, str) else dict(holdout_err_pct or {})
    return max(errs.items(), key=lambda kv: abs(kv[1])) if errs else None


def holdout_verdicts(fits: pd.DataFrame, lib: str, corner: str) -> list[bounds.Verdict]:
    """The held-out gate: per row of fit.fit_cell (cell, pin, output edge), the worst |error| of the
    linear fit at the held-out loads against direct ngspice within 5% (bounds.EFFORT_HOLDOUT): an
    accuracy figure, never a gap.  A fit with no held-out point FAILs (nothing checked it)."""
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


def fault_verdicts(compare: pd.DataFrame, pin: str, lib: str, corner: str, cell: str = FAULT_CELL,
                   edge: str = "fall", *, rows: list[gaps.Gap] | None = None,
                   margin: float | None = None) -> list[bounds.Verdict]:
    """The planted-fault gate on fit.compare_fault's table (bottom NMOS at 2L, on `pin`, the edge its
    stack pulls): g of that row moves by more than the good fit's tolerance (its worst training or
    held-out error), so do its arc delays at every f, and it is the pin whose g moved most (its |move|
    above every other pin's, either edge; a FAIL names the pin that moved more).  Verdicts: g, delay, most."""
    mine = compare[(compare.pin == pin) & (compare.edge == edge)]
    others = compare[compare.pin != pin]
    if len(mine) != 1 or others.empty:
        raise bounds.GateError(f"{cell} fault {FAULT}: need one row for pin {pin} {edge} and rows of other pins "
                               f"in the fault comparison (have {sorted(set(zip(compare.pin, compare.edge)))})")
    m = mine.iloc[0]
    tol = bounds.Bound(float(m.tolerance_pct), "%", below=False)
    name = f"effort fault {cell} {FAULT}"
    g = bounds.judge(fault_id(lib, corner, cell, f"{pin}/{edge}/g"), f"{name}: g({pin} {edge}) move",
                     abs(m.g_change_pct), tol, detail=f"g {m.g:.3f} -> {m.g_fault:.3f}, {m.g_change_pct:+.2f}%",
                     rows=rows, margin=margin)
    # as compare_fault's delay_moved: the smaller |change| of the delay's smallest and largest change over f
    dmin, dmax = float(m.delay_change_min_pct), float(m.delay_change_max_pct)
    d = bounds.judge(fault_id(lib, corner, cell, f"{pin}/{edge}/delay"), f"{name}: delay({pin} {edge}) move",
                     min(abs(dmin), abs(dmax)), tol, detail=f"{dmin:+.2f}% to {dmax:+.2f}% over f",
                     rows=rows, margin=margin)
    top = others.loc[others.g_change_pct.abs().idxmax()]
    most = bounds.judge(fault_id(lib, corner, cell, "most"), f"{name}: g moved most on {pin}",
                        abs(m.g_change_pct), bounds.Bound(abs(float(top.g_change_pct)), "%", below=False),
                        detail=f"{pin} {edge} {m.g_change_pct:+.2f}%, next {top.pin} {top.edge} "
                               f"{top.g_change_pct:+.2f}%", rows=rows, margin=margin)
    if not most.ok:
        most = replace(most, message=f"{most.message}: g moved most on pin {top.pin} ({top.edge}, "
                                     f"{top.g_change_pct:+.2f}%), not on the faulted pin {pin} "
                                     f"({edge}, {m.g_change_pct:+.2f}%)")
    return [g, d, most]
