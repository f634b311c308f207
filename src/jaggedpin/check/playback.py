"""The gate of "our Liberty agrees with direct transistor-level runs": a Liberty file's timing groups
through the verification stage (check.verify), and the verdicts on its rows.

check.verify runs the file under test on the cell's unreduced netlist with its own deck, stimulus and
measurement (that package says what it shares with the characterisation: the runner, the raw reader,
the model subset), at off-grid (slew, load) points between the file's own index values and at the
grid's own corners and middle.  Each arc's worst error is named, so an error in the file or the
netlist (rise and fall swapped, a unit off by 1000, a wrong timing_sense, a transistor changed) shows
on the arc it hits.  Here: the rows of one file (check_library), one built cell end to end
(verify_cell), reading them back, and the off-grid and on-grid verdicts.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import paths
from ..errors import JaggedpinError
from ..liberty.read import read_library
from ..model.lookup import interpolate   # OpenSTA's table lookup, the one for every caller  # noqa: F401
from ..report import bounds, gaps
from .verify import cell as vcell
from .verify import points as vpoints
from .verify.sequential import CONSTRAINT_TYPES


class PlaybackError(JaggedpinError):
    """A Liberty file's rows cannot be read back (no row, no such file)."""

# A point passes within 5% of ngspice.  Points where the delay passes near zero (slow input, small
# load: the output crosses its threshold while the input still ramps) can miss it by a few ps; such
# rows are figures not yet met and stand in the one list of them (GAPS.md), never under a wider bound.
TOLERANCE_PCT = bounds.OFFGRID.value
spread = vpoints.spread          # the point rule's (check.verify.points)
midpoints = vpoints.midpoints
grid_points = vpoints.ongrid


def check_library(lib_path: Path, cell: str, netlist: Path, lib: str, corner: str, workdir: Path,
                  kind: str = "rc", slew_pick=None, load_pick=None, log=print, held: bool = True,
                  edges: bool = True, on_grid: bool = False) -> pd.DataFrame:
    """One row per (timing group, table, point): the file's value, ngspice's, the error, by the
    verification stage (check.verify: its own deck, the unreduced netlist, the stimulus and thresholds
    of the file's own header, its own measurement).  The points are fixed by a rule, the same on every
    run (check.verify.points): off the grid, on each axis of a group's table the geometric midpoints of
    consecutive index values, five spread evenly with the first and last interval among them, every
    slew with every load; on_grid, the table's four corners and middle.  slew_pick and load_pick choose
    other midpoints by their interval's index.  A flip-flop's edge groups (edges) and its setup and
    hold groups (held) are both played back unless one is turned off.  lib and log are its callers'
    (the stage reads the library's conditions from the file itself and logs nothing)."""
    bench = vcell.bench_for(lib_path, cell, netlist, kind, corner, workdir)
    return vcell.timing_rows(bench, slew_pick, load_pick, on_grid, name="ongrid" if on_grid else "offgrid",
                             held=held, edges=edges)


def is_constraint(rows: pd.DataFrame) -> pd.Series:
    """Rows of setup and hold tables (check.verify.sequential): judged in ps, not in %."""
    return rows.timing_type.isin(CONSTRAINT_TYPES)


def worst_by_arc(rows: pd.DataFrame) -> pd.DataFrame:
    """Worst |error| per (cell, arc, table), largest first; `flagged` where a point is over the
    tolerance (5%; a setup or hold table's: 5 ps, its error in ps).  abs_s is the same worst error in
    seconds."""
    r = rows.reset_index(drop=True)     # idxmax below picks by label: the labels must be unique
    if "timing_type" not in r:          # rows of a combinational playback written before issue 26
        r = r.assign(timing_type="")
    held = is_constraint(r)
    err_ps = r["err_ps"] if "err_ps" in r else pd.Series(np.nan, index=r.index)
    r = r.assign(abs_err=np.where(held, err_ps.abs(), r.err_pct.abs()), abs_s=(r.liberty - r.spice).abs(),
                 unit=np.where(held, "ps", "%"))
    r["over"] = ~(r.abs_err <= np.where(held, bounds.OFFGRID_CONSTRAINT.value, TOLERANCE_PCT))
    if "where" not in r:
        r = r.assign(where="offgrid")
    keys = ["cell", "pin", "related_pin", "timing_sense", "timing_type", "table", "where"]
    r["rank"] = r.abs_err.fillna(np.inf).clip(upper=1e8)
    idx = r.groupby(keys, dropna=False)["rank"].idxmax()
    w = r.loc[idx].sort_values("rank", ascending=False).reset_index(drop=True)
    w["flagged"] = w.over
    return w.drop(columns=["rank"])


def _sense(row) -> str:
    """The arc's timing_sense, or for a group without one (setup, hold) its timing_type."""
    return row.timing_sense if isinstance(row.timing_sense, str) and row.timing_sense else row.timing_type


def _where(row) -> str:
    w = getattr(row, "where", "offgrid")
    return w if isinstance(w, str) and w else "offgrid"


def offgrid_id(corner: str, cell: str, kind: str, row) -> str:
    """The GAPS.md id of an arc's playback figure, off the grid or on it (row.where)."""
    return f"{_where(row)}/{corner}/{cell}/{kind}/{row.related_pin}->{row.pin}/{_sense(row)}/{row.table}"


def offgrid_gate(row) -> str:
    """The model's gate name of an arc's playback figure (report.gaps.GATE_FORMS): offgrid/... or ongrid/..."""
    return f"{_where(row)}/{row.related_pin}->{row.pin}/{_sense(row)}/{row.table}"


def missing_ongrid(rows: pd.DataFrame) -> list[str]:
    """The arcs and tables (not setup or hold) played back off the grid with no row on it: a playback
    without its on-grid half never passes."""
    r = rows.assign(where=rows["where"] if "where" in rows else "offgrid")
    r = r[~is_constraint(r.assign(timing_type=r["timing_type"] if "timing_type" in r else ""))]
    key = ["cell", "pin", "related_pin", "timing_sense", "table"]
    off = set(map(tuple, r[r["where"] == "offgrid"][key].astype(str).to_numpy()))
    on = set(map(tuple, r[r["where"] == "ongrid"][key].astype(str).to_numpy()))
    return [f"{c.split('__')[-1]} {rp}->{p} {t}" for c, p, rp, _, t in sorted(off - on)]


def offgrid_verdicts(rows: pd.DataFrame, corner: str, kind: str, label: str = "",
                     left=None, margin: float | None = None, halves=("offgrid", "ongrid")) -> list[bounds.Verdict]:
    """The off-grid and on-grid gates: every (cell, arc, table)'s worst |error| against direct ngspice
    within 5%, off the grid and on its own corners and middle apart (report.bounds.judge_model: a miss
    FAILs unless the model is left out of the written libraries).  No row at all, or an arc played back
    off the grid without its on-grid rows, is an error, never a pass.  halves: the halves the rows hold
    (a test judging check_library's rows of one half names it; `make offgrid` writes both)."""
    if rows.empty:
        raise bounds.GateError(f"off-grid {corner} {kind} {label}: no playback row to judge")
    if "where" not in rows:             # check_library's rows of one half (`where` is verify_cell's column)
        rows = rows.assign(where=halves[0] if len(halves) == 1 else "offgrid")
    other = sorted(set(rows["where"]) - set(halves))
    if other:
        raise bounds.GateError(f"off-grid {corner} {kind} {label}: rows of {other} where only {list(halves)} are judged")
    lacking = missing_ongrid(rows) if "ongrid" in halves else []
    if lacking:
        raise bounds.GateError(f"off-grid {corner} {kind} {label}: no on-grid playback row for {lacking[0]}"
                               f"{f' and {len(lacking) - 1} more' if len(lacking) > 1 else ''} (`make offgrid` "
                               "plays back both)")
    out = []
    for r in worst_by_arc(rows).itertuples():
        name = label or f"{r.cell.split('__')[-1]} {kind}"
        held = r.unit == "ps"
        if not np.isfinite(r.abs_err):
            where = r.failure or "no ngspice value"
        elif held:
            where = (f"file {r.liberty * 1e12:.1f} ps, ngspice {r.spice * 1e12:.1f} ps at clock {r.slew * 1e12:.0f} ps, "
                     f"data {r.load * 1e12:.0f} ps")
        else:
            where = f"{r.abs_s * 1e12:.2f} ps at {r.slew * 1e12:.0f} ps, {r.load * 1e15:.2f} fF"
            index = getattr(r, "index", "")
            if isinstance(index, str) and index:
                where += f"; index {index}"
        out.append(bounds.judge_model(gaps.model_id(r.cell.split("__")[0], corner, kind, r.cell), offgrid_gate(r),
                                      offgrid_id(corner, r.cell, kind, r),
                                      f"{'on-grid' if _where(r) == 'ongrid' else 'off-grid'} {name} "
                                      f"{r.related_pin}->{r.pin} {_sense(r)} {r.table}",
                                      float(r.abs_err), bounds.OFFGRID_CONSTRAINT if held else bounds.OFFGRID,
                                      detail=where, left=left, margin=margin))
    return out


def verify_cell(cell: str, lib: str, corner: str, kind: str, build: Path, log=print) -> Path:
    """A characterised cell through the verification stage (check.verify.cell.verify_cell): its timing
    rows off the grid and on it, and its entries, written beside its Liberty."""
    return vcell.verify_cell(cell, lib, corner, kind, build, log)


def index_notes(lib_file: Path, cell: str, stats_file: Path, rows: pd.DataFrame) -> list[str]:
    """Per row: its table's index as rows x columns, "at the cap" where the refinement stopped there
    (check.verify.cell.index_notes, on the cell as lib_file holds it)."""
    _, models = read_library(lib_file)
    return vcell.index_notes(next(m for m in models if m.name == cell), stats_file, rows)


def read_offgrid(cells: list[str], lib: str, corner: str, kind: str, build: Path) -> pd.DataFrame:
    """The off-grid playback rows verify_cell wrote for each cell (a missing file names the make
    command that makes it)."""
    files = paths.require_offgrid(cells, lib, corner, kind, build)
    frames = [pd.read_csv(f, keep_default_na=True).astype({"failure": "object"}) for f in files]
    for f, df in zip(files, frames):
        if df.empty:
            raise PlaybackError(f"{f}: no playback row")
        df["failure"] = df["failure"].fillna("")
        df["timing_sense"] = df["timing_sense"].fillna("")
    return pd.concat(frames, ignore_index=True)

