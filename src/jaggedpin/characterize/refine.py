"""Refine each table's index where bilinear interpolation needs it, by measurement.

A grid (characterize.grids.GridKey: one output edge of one kind of timing group of a pin pair) starts
from the corner's shipped index.  In rounds, every cell of the grid not probed yet (a slew interval x a
load interval) is probed at its one-third point on the log scale of both axes (`third`: never a grid
point, never a midpoint the off-grid gate judges), and ngspice there is set beside the bilinear value of
the current table.  Where a probe misses by more than SHARE of the off-grid bound, the geometric midpoint
of the cell's interval joins the axis whose curvature puts the error there (`axes_to_split`: the second
differences of the measured grid along each axis; both where they are alike), its new grid points are
run, and the next round probes the cell's parts.  Refinement stops when every probe passes, after
ROUNDS rounds of probes, or where no axis of a missed cell has room (MAX_POINTS values).

Why a third in both axes: bilinear interpolation reproduces every term of a surface but the squares of
each axis, so its error at a cell's (1/3, 1/3) is 8/9 of the error at its middle on a quadratic
surface; the gate (check.playback) judges those middles, which no table or probe saw.  A probe on both
axes at once measures the error the gate judges (both axes' share), where a probe along one axis would
not.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np
import pandas as pd

from ..model.lookup import interpolate, segment   # the gate's lookup (check.playback), OpenSTA's
from .grids import Grid, GridKey, position
from .ports import CharacterizeError

# A probe misses when |bilinear - ngspice| is over SHARE of the off-grid bound (report.bounds.OFFGRID,
# 5% of ngspice's value): a probe within 3.5% leaves a quadratic surface's cell middle within about 3.9%
# (the 9/8 from a third to the middle, module docstring).  The settings were chosen on the six hd cells
# whose models missed only the off-grid gate at tt (inv_1, inv_4, a21oi_1, nand2_8, nor3_2, o21ai_2, rc and
# plain: 12 models; characterised and played back 2026-12-18): SHARE 0.5 and 0.8 with 13 points per axis
# and 4 rounds passed 3 of the 12 each, for 1.31x and 0.95x the former fixed grid's transients; 0.8 with 17
# points and 5 rounds passed 7 (1.17x), 0.7 with 17 points and 5 rounds 10 (1.27x).  The two left miss where
# the delay passes through zero (0.08 and 0.14 ps off values of a few ps).
SHARE = 0.7
BOUND_PCT = 5.0          # report.bounds.OFFGRID's value (tests/test_refine.py checks they agree)
ROUNDS = 5               # rounds of probes at most per grid
MAX_POINTS = 17          # values per axis at most: the shipped 7 and ten more
ALIKE = 0.5              # a missed cell is split on each axis whose curvature error is at least this part of the
#                          other's (splitting only the larger, ALIKE 1, passed 0 of inv_1's and inv_4's 4 models
#                          where 0.5 passed 3, at the same share and cap)


def third(a: float, b: float) -> float:
    """The one-third point of [a, b] on the log scale the shipped grids use (linear from 0)."""
    return float(a * (b / a) ** (1.0 / 3.0)) if a > 0 else a + (b - a) / 3.0


def midpoint(a: float, b: float) -> float:
    """The geometric midpoint of [a, b] (the arithmetic one from 0)."""
    return float(np.sqrt(a * b)) if a > 0 else (a + b) / 2.0


def curvature_error(axis, values, k: int) -> float:
    """|Interpolation error| at a third of interval k of one axis from the second differences of the
    values along it (the larger of the two triples holding the interval; 0 on a 2-point axis)."""
    x, f = np.asarray(axis, float), np.asarray(values, float)
    worst = 0.0
    for m in (k - 1, k):
        if m < 0 or m + 2 >= len(x):
            continue
        x0, x1, x2 = x[m:m + 3]
        f0, f1, f2 = f[m:m + 3]
        f2nd = 2.0 * ((f2 - f1) / (x2 - x1) - (f1 - f0) / (x1 - x0)) / (x2 - x0)
        worst = max(worst, abs(f2nd))
    h = x[k + 1] - x[k]
    return (2.0 / 9.0) * h * h * worst / 2.0


def axes_to_split(grid: "Grid", table: np.ndarray, i: int, j: int) -> list[str]:
    """The axes of cell (i, j) whose curvature puts the error there: each whose estimate (at both
    lines bounding the cell) is at least ALIKE of the larger one."""
    t = np.asarray(table, float)
    e_s = max(curvature_error(grid.slews, t[:, jj], i) for jj in (j, j + 1))
    e_c = max(curvature_error(grid.loads, t[ii, :], j) for ii in (i, i + 1))
    top = max(e_s, e_c)
    if top <= 1e-9 * float(np.abs(t).max()):     # no curvature to tell them apart (rounding only)
        return ["slew", "load"]
    return [a for a, e in (("slew", e_s), ("load", e_c)) if e >= ALIKE * top]


@dataclass
class Miss:
    """A probe over SHARE of the bound: its cell (slew and load interval), the axes its curvature names,
    its error and where."""
    cell: tuple
    axes: list
    err_pct: float
    what: str


@dataclass
class Status:
    """How one grid's refinement ended: rounds of probes run, the worst probe against the final grid,
    and whether it stopped at a cap with probes still missing (then `misses` names them)."""
    rounds: int = 0
    probes: int = 0
    worst_probe_pct: float = 0.0
    capped: bool = False
    misses: list[Miss] = field(default_factory=list)

    def as_dict(self, key: GridKey, grid: Grid) -> dict:
        pin, related, ttype, edge = key
        return {"pin": pin, "related_pin": related, "timing_type": ttype,
                "edge": "both" if edge is None else ("rise" if edge else "fall"),
                "slews": len(grid.slews), "loads": len(grid.loads), "rounds": self.rounds, "probes": self.probes,
                "worst_probe_pct": self.worst_probe_pct, "capped": self.capped,
                "misses": [f"{m.err_pct:.2f}% ({m.what})" for m in self.misses[:5]]}


def cells(grid: Grid) -> list[tuple]:
    """Every cell of a grid as (slew lo, slew hi, load lo, load hi)."""
    return [(a, b, c, d) for a, b in zip(grid.slews, grid.slews[1:]) for c, d in zip(grid.loads, grid.loads[1:])]


def probe_points(todo: list[tuple]) -> list[Grid]:
    """The probe of each cell to probe, at its third on both axes, as 1 x 1 grids."""
    return [Grid([third(a, b)], [third(c, d)]) for a, b, c, d in todo]


def surfaces(rows: pd.DataFrame, quantities, per_state: bool):
    """(name, quantity, series over (slew, load)) of one arc and output edge: the worst over its side
    states at each point (the default group's table) and, with per_state, each state's own (its `when`
    group's table)."""
    for q in quantities:
        yield "worst", q, rows.groupby(["slew", "load"])[q].max()
        if per_state and rows.state.nunique() > 1:
            for s, sub in rows.groupby("state"):
                yield f"state {int(s)}", q, sub.groupby(["slew", "load"])[q].max()


def table_of(series: pd.Series, grid: Grid, what: str) -> np.ndarray:
    """A series over (slew, load) as the grid's 2-D table; a missing point is an error naming it."""
    v = np.full((len(grid.slews), len(grid.loads)), np.nan)
    for (x, y), val in series.items():
        i, j = position(grid.slews, x), position(grid.loads, y)
        if i >= 0 and j >= 0:
            v[i, j] = val
    if np.isnan(v).any():
        i, j = (int(k[0]) for k in np.nonzero(np.isnan(v)))
        raise CharacterizeError(f"{what}: no measured value at slew {grid.slews[i]:.4g} s, load {grid.loads[j]:.4g} F")
    return v


def probe_misses(grid_rows: pd.DataFrame, probe_rows: pd.DataFrame, grid: Grid, quantities, per_state: bool,
                 what: str) -> tuple[float, list[Miss]]:
    """Each probe of one arc and output edge against the bilinear value of the current grid's tables:
    the worst |error| (% of ngspice) and the probes over SHARE of the bound, each with its cell."""
    worst, misses = 0.0, []
    grid_s = {(n, q): s for n, q, s in surfaces(grid_rows, quantities, per_state)}
    for name, q, ser in surfaces(probe_rows, quantities, per_state):
        ref = grid_s.get((name, q))
        if ref is None:
            continue
        tab = table_of(ref, grid, f"{what} {name} {q}")
        for (x, y), spice in ser.items():
            if not np.isfinite(spice):
                continue
            ours = interpolate(grid.slews, grid.loads, tab, x, y)
            err = abs(ours - spice) / abs(spice) * 100 if spice else (0.0 if ours == spice else np.inf)
            worst = max(worst, err)
            if err > SHARE * BOUND_PCT:
                i, j = segment(grid.slews, x, "slews"), segment(grid.loads, y, "loads")
                misses.append(Miss((grid.slews[i], grid.slews[i + 1], grid.loads[j], grid.loads[j + 1]),
                                   axes_to_split(grid, tab, i, j), err,
                                   f"{name} {q} at {x * 1e12:.0f} ps, {y * 1e15:.3g} fF: ngspice {spice * 1e12:.3f} ps, "
                                   f"table {ours * 1e12:.3f} ps"))
    return worst, misses


def inserts(grid: Grid, misses: list[Miss]) -> tuple[dict[str, list[float]], list[tuple]]:
    """The midpoints to add per axis (each missed cell's on the axes its curvature names, largest miss
    first, while the axis holds fewer than MAX_POINTS values), and the cells split."""
    new = {"slew": set(), "load": set()}
    split = []
    for m in sorted(misses, key=lambda m: -m.err_pct):
        a, b, c, d = m.cell
        took = False
        for axis, (lo, hi), values in (("slew", (a, b), grid.slews), ("load", (c, d), grid.loads)):
            mid = midpoint(lo, hi)
            if axis not in m.axes:
                continue
            if mid in new[axis] or len(values) + len(new[axis]) < MAX_POINTS:
                new[axis].add(mid)
                took = True
        if took:
            split.append(m.cell)
    return {k: sorted(v) for k, v in new.items()}, split


def grown(grid: Grid, new: dict[str, list[float]]) -> tuple[Grid, list[Grid]]:
    """The grid with the new axis values, and the new points as cross products (new slews x every load,
    the former slews x the new loads)."""
    slews, loads = sorted(grid.slews + new["slew"]), sorted(grid.loads + new["load"])
    parts = []
    if new["slew"]:
        parts.append(Grid(list(new["slew"]), loads))
    if new["load"]:
        parts.append(Grid(list(grid.slews), list(new["load"])))
    return Grid(slews, loads), parts


def parts_of(cell: tuple, grid: Grid) -> list[tuple]:
    """The cells of the (grown) grid inside a former cell."""
    a, b, c, d = cell
    return [x for x in cells(grid) if a <= x[0] and x[1] <= b and c <= x[2] and x[3] <= d]


def refine(ctx, kind, plan, rows: pd.DataFrame, run_specs) -> pd.DataFrame:
    """Rounds of probes and new grid points (module docstring) for every grid of a plan; returns every
    row run (grid points 'liberty', probes 'probe') with i_slew/i_load on the final grids, and leaves
    plan.info['grids'] final and plan.info['refinement'] the status of each.  The kind gives:
    specs_at(ctx, plan, {key: [Grid]}, tag), settings_from(ctx, specs, rows), row_key(plan, row),
    per_state(plan, rows) and quantities(key); run_specs(specs, name) runs them (one session)."""
    grids: dict = plan.info["grids"]
    todo = {k: cells(g) for k, g in grids.items()}
    status = {k: Status() for k in grids}
    for rnd in range(1, ROUNDS + 1):
        specs = kind.specs_at(ctx, plan, {k: probe_points(c) for k, c in todo.items() if c}, "probe")
        if not specs:
            break
        for k, c in todo.items():
            status[k].rounds += bool(c)
            status[k].probes += len(c)
        kind.settings_from(ctx, specs, rows)
        rows = pd.concat([rows, run_specs(specs, f"probe{rnd}")], ignore_index=True)
        keys = rows.apply(lambda r: kind.row_key(plan, r), axis=1)
        new_parts, todo = {}, {}
        for k, g in grids.items():
            mine = rows[keys == k]
            worst, misses = 0.0, []
            for (arc, _), sub in mine.groupby(["arc", "out_rising"]):
                per_state = kind.per_state(plan, rows[(rows.arc == arc) & (rows.grid == "liberty")])
                w, m = probe_misses(sub[sub.grid == "liberty"], sub[sub.grid == "probe"], g, kind.quantities(k),
                                    per_state, f"{ctx.cell} {k}")
                worst, misses = max(worst, w), misses + m
            st = status[k]
            st.worst_probe_pct, st.misses = worst, sorted(misses, key=lambda m: -m.err_pct)
            add, split = inserts(g, misses)
            st.capped = bool(misses) and (rnd == ROUNDS or not split)
            if add["slew"] or add["load"]:
                grids[k], new_parts[k] = grown(g, add)
                todo[k] = sorted({p for c in split for p in parts_of(c, grids[k])})
        if not new_parts:
            break
        specs = kind.specs_at(ctx, plan, new_parts, "liberty")
        kind.settings_from(ctx, specs, rows)
        rows = pd.concat([rows, run_specs(specs, f"grid{rnd}")], ignore_index=True)
    keys = rows.apply(lambda r: kind.row_key(plan, r), axis=1)
    rows["i_slew"] = [position(grids[k].slews, x) if g == "liberty" else -1
                      for k, g, x in zip(keys, rows.grid, rows.slew)]
    rows["i_load"] = [position(grids[k].loads, y) if g == "liberty" else -1
                      for k, g, y in zip(keys, rows.grid, rows.load)]
    plan.info["refinement"] = [status[k].as_dict(k, grids[k]) for k in grids]
    ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): index refined: "
            + "; ".join(f"{k[1]}->{k[0]} {k[2]} {'both' if k[3] is None else ('rise' if k[3] else 'fall')} "
                        f"{len(g.slews)}x{len(g.loads)}" + (" (capped)" if status[k].capped else "")
                        for k, g in grids.items()))
    return rows
