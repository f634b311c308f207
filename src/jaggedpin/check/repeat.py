"""Run to run: two builds of the same cells, their models compared value by value.

The figure is the run-to-run spread of a build (two fresh builds of the same code: Magic extraction
and ngspice again from nothing) at every timing-table point both models hold, per (library, corner,
netlist kind) and table kind (delay tables apart from setup and hold, which a bisection makes).  report.findings takes it as one term of the margin below which two of our pins are
a tie.  Nothing is simulated here: both builds were made by `make` (their folders are named on the
command line and in reports/repeat.md).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from ..errors import JaggedpinError
from ..model import Cell, load

COLUMNS = ["library", "corner", "kind", "tables", "cells", "values", "identical", "worst_abs_ps", "worst_rel_pct",
           "runs"]
REL_FLOOR = 1e-12      # relative differences are taken where the first build's value is at least 1 ps


class RepeatError(JaggedpinError):
    """Two builds with nothing to compare, or models that do not match arc for arc."""


def model_files(folder: Path) -> dict[str, Path]:
    """A lib folder's cell models (<cell>.json; not .stats.json, .error.json)."""
    return {f.name[:-len(".json")]: f for f in sorted(Path(folder).glob("*.json")) if f.name.count(".") == 1}


def folder_key(folder: Path) -> tuple[str, str, str]:
    """build/lib/<lib>__<corner>[.<kind>] -> (lib, corner, kind); no suffix is rc."""
    name, _, kind = folder.name.partition(".")
    lib, _, corner = name.partition("__")
    return lib, corner, kind or "rc"


def value_pairs(a: Cell, b: Cell) -> list[tuple[str, float, float]]:
    """(table kind, a's, b's value) at every timing-table point both models hold: the groups matched by (pin,
    related_pin, timing_type, timing_sense, when), the points by index values (each index may be
    refined differently).  A group of one that the other lacks is an error naming it."""
    out = []
    for name, pa in a.pins.items():
        pb = b.pins.get(name)
        groups_b = {(t.related_pin, t.timing_type, t.timing_sense, t.when): t for t in (pb.timing if pb else [])}
        for ta in pa.timing:
            key = (ta.related_pin, ta.timing_type, ta.timing_sense, ta.when)
            tb = groups_b.get(key)
            if tb is None:
                raise RepeatError(f"{a.name} {ta.related_pin}->{name} {ta.timing_type or 'combinational'} "
                                  f"{ta.when or ''}: in one build's model only")
            for tname, x in ta.tables.items():
                y = tb.tables.get(tname)
                if y is None:
                    raise RepeatError(f"{a.name} {ta.related_pin}->{name} {tname}: in one build's model only")
                xv, yv = np.atleast_2d(np.array(x.values, float)), np.atleast_2d(np.array(y.values, float))
                ia = [i for i, v in enumerate(x.index_1) if np.isclose(y.index_1, v, rtol=1e-9, atol=0).any()]
                ib = [int(np.flatnonzero(np.isclose(y.index_1, x.index_1[i], rtol=1e-9, atol=0))[0]) for i in ia]
                xi2, yi2 = (x.index_2 or [0.0]), (y.index_2 or [0.0])
                ja = [j for j, v in enumerate(xi2) if np.isclose(yi2, v, rtol=1e-9, atol=0).any()]
                jb = [int(np.flatnonzero(np.isclose(yi2, xi2[j], rtol=1e-9, atol=0))[0]) for j in ja]
                if not x.index_2:
                    xv, yv = xv.T, yv.T
                out += [(x.kind, float(xv[i, j]), float(yv[k, m])) for i, k in zip(ia, ib) for j, m in zip(ja, jb)]
    return out


def compare_builds(build_a: Path, build_b: Path, runs: str) -> pd.DataFrame:
    """Per (library, corner, kind) that both builds hold and per table kind (delay: cell_* and
    *_transition; constraint: setup and hold): the models in both, the values compared, how many are
    identical, the worst |difference| (ps) and the worst relative difference (% of the first build's
    value, where it is at least 1 ps)."""
    rows = []
    for fa in sorted((Path(build_a) / "lib").glob("*__*")):
        fb = Path(build_b) / "lib" / fa.name
        if not fa.is_dir() or not fb.is_dir():
            continue
        ma, mb = model_files(fa), model_files(fb)
        common = sorted(set(ma) & set(mb))
        if not common:
            continue
        pairs = pd.DataFrame([(c, *p) for c in common for p in value_pairs(load(ma[c]), load(mb[c]))],
                             columns=["cell", "tables", "a", "b"])
        lib, corner, kind = folder_key(fa)
        if pairs.empty:
            raise RepeatError(f"no timing value in both builds for {lib} {corner} {kind}")
        for tables, g in pairs.groupby("tables"):
            va, vb = g.a.to_numpy(), g.b.to_numpy()
            diff = np.abs(vb - va)
            big = np.abs(va) >= REL_FLOOR
            rel = diff[big] / np.abs(va[big]) * 100.0
            rows.append({"library": lib, "corner": corner, "kind": kind, "tables": tables, "cells": g.cell.nunique(),
                         "values": len(va), "identical": int((va == vb).sum()), "worst_abs_ps": float(diff.max() * 1e12),
                         "worst_rel_pct": float(rel.max()) if len(rel) else np.nan, "runs": runs})
    if not rows:
        raise RepeatError(f"{build_a} and {build_b}: no cell model in both builds")
    return pd.DataFrame(rows, columns=COLUMNS)


def merge(old: pd.DataFrame | None, new: pd.DataFrame) -> pd.DataFrame:
    """The rows of a new comparison, and the old rows of every (library, corner, kind, tables) it did not hold."""
    if old is None:
        return new
    key = ["library", "corner", "kind", "tables"]
    keys = set(map(tuple, new[key].to_numpy()))
    keep = old[[k not in keys for k in map(tuple, old[key].to_numpy())]]
    return pd.concat([new, keep], ignore_index=True).sort_values(key, ignore_index=True)


def read(path: Path) -> pd.DataFrame:
    """reports/repeat.csv as `jaggedpin repeat` wrote it; a missing file names the command."""
    from ..errors import MissingInput
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"{path}: no run-to-run figure; make two builds and run "
                           "`jaggedpin repeat BUILD_A BUILD_B --note ...`")
    df = pd.read_csv(path)
    if list(df.columns) != COLUMNS or df.empty:
        raise RepeatError(f"{path}: not a run-to-run table (columns {', '.join(COLUMNS)}, one row or more)")
    return df


def spread_ps(table: pd.DataFrame, lib: str, corner: str, kind: str, tables: str = "delay") -> tuple[float, str]:
    """The run-to-run figure (worst |difference|, ps) of one table kind of a (library, corner, kind), and its
    source.  A (library, corner, kind) not built twice takes the largest figure of that table kind among
    those that were, and the source says so; a table kind never compared is an error."""
    same = table[table.tables == tables]
    if same.empty:
        raise RepeatError(f"no run-to-run figure of {tables} tables")
    own = same[(same.library == lib) & (same.corner == corner) & (same.kind == kind)]
    if len(own):
        r = own.iloc[0]
        return float(r.worst_abs_ps), (f"{lib} {corner} {kind} {tables} tables: {int(r.identical)} of "
                                       f"{int(r['values'])} values of {int(r.cells)} cells identical, worst "
                                       f"{r.worst_abs_ps:.3g} ps ({r.runs})")
    r = same.loc[same.worst_abs_ps.idxmax()]
    return float(r.worst_abs_ps), (f"{lib} {corner} {kind} was not built twice: the largest measured figure of "
                                   f"{tables} tables, {r.library} {r.corner} {r.kind}, worst {r.worst_abs_ps:.3g} ps "
                                   f"over {int(r['values'])} values ({r.runs})")
