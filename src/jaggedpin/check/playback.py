"""Play a Liberty file back against direct transistor-level runs, at points no table saw.

What a timing tool would compute from the file (the table interpolated as OpenSTA does, the
output edge its timing_sense implies, its own units) is set beside ngspice on the netlist, at
off-grid (slew, load) points between the file's own index values.  Each arc's worst error is
named, so an error in the file or the netlist (rise and fall swapped, a unit off by 1000, a wrong
timing_sense, a transistor changed) shows on the arc it hits.  A unate group whose timing_sense the
file's function contradicts is run under the function's own side states and senses, and each of its
points names the output edge ngspice makes against the one the file claims (an infinite error).

A flip-flop's edge groups (clock -> output) are played back by a clock train of its own
(check.clock_edges): the tables at the clock edge the file's timing_type names, the output's levels
from the file's ff group, and an output that moves on the clock's other edge an error.
"""
from __future__ import annotations

import json
import os
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd

from .. import kit, paths
from ..arcs.combinational import KIND as COMBINATIONAL
from ..arcs.combinational import TABLE_OF as TABLE
from ..arcs.combinational import PointSpec, point_ramp, probe_setting
from ..characterize.ports import CellPorts, cell_ports
from ..characterize.runner import Context, Stats, run
from ..liberty.read import read_library
from ..errors import JaggedpinError
from ..model import Cell
from ..model import function as fn
from ..model.lookup import interpolate   # OpenSTA's table lookup, the one for every caller
from ..netlist import netlist_path
from ..report import bounds, gaps
from . import clock_edges, setup_hold


class PlaybackError(JaggedpinError):
    """A Liberty file cannot be played back (no such cell, a group kind not supported yet)."""

# A point passes within 5% of ngspice.  Points where the delay passes near zero (slow input, small
# load: the output crosses its threshold while the input still ramps) can miss it by a few ps; such
# rows are figures not yet met and stand in the one list of them (GAPS.md), never under a wider bound.
TOLERANCE_PCT = bounds.OFFGRID.value
# timing types this playback can run (a group of another type is an error naming it, never skipped).
# An edge type on a combinational cell is played back as a timing tool reads it: the output changes on
# the named edge of the related pin only, so an output that moves on the other edge is an error.
EDGE_TYPES = {"rising_edge": True, "falling_edge": False}     # the related pin's edge that acts
SUPPORTED = ("combinational", *EDGE_TYPES)


def spread(n: int, k: int = 5) -> list[int]:
    """k indices spread evenly over range(n), first and last included."""
    return sorted({int(round(x)) for x in np.linspace(0, n - 1, min(k, n))})


def midpoints(axis, which=None) -> list[float]:
    """Geometric midpoints of consecutive index values (the grids are geometric): never on the grid."""
    a = list(axis)
    mids = [float(np.sqrt(a[k] * a[k + 1])) if a[k] > 0 else (a[k] + a[k + 1]) / 2 for k in range(len(a) - 1)]
    which = spread(len(mids)) if which is None else which
    return [mids[k] for k in which if k < len(mids)]


def offgrid_points(t0, slew_pick=None, load_pick=None) -> list[tuple[int, int, float, float]]:
    """(i, j, slew, load): every slew midpoint with every load midpoint of a table's own index (midpoints)."""
    slews, loads = midpoints(t0.index_1, slew_pick), midpoints(t0.index_2, load_pick)
    return [(i, j, s, ld) for i, s in enumerate(slews) for j, ld in enumerate(loads)]


def grid_points(t0) -> list[tuple[int, int, float, float]]:
    """(i, j, slew, load): the grid's own points a value written wrong there is seen at in full: the
    table's four corners and its middle point (index n // 2 of each axis), on its own index."""
    m, n = len(t0.index_1), len(t0.index_2)
    ij = dict.fromkeys([(0, 0), (0, n - 1), (m - 1, 0), (m - 1, n - 1), (m // 2, n // 2)])
    return [(i, j, float(t0.index_1[i]), float(t0.index_2[j])) for i, j in ij]


def _first_table(tg):
    return next(iter(tg.tables.values()))


def edge_table(tg, out_rising: bool):
    """The delay table of one output edge of a group (its index is that edge's), else its first table."""
    return tg.tables.get(TABLE[(out_rising, "delay")]) or _first_table(tg)


def specs_for(model: Cell, cp: CellPorts, slew_pick, load_pick, on_grid: bool = False
              ) -> tuple[list[PointSpec], list[dict]]:
    """Direct-run points for every timing group of a cell model, under the side states that the
    model's own function says sensitise it with the group's timing_sense: off the grid (offgrid_points),
    or on_grid on the grid's own points (grid_points)."""
    specs, groups = [], []
    if model.sequential:
        raise PlaybackError(f"{model.name}: a sequential cell's groups are played back by clock_specs")
    for out, pin in model.pins.items():
        if pin.direction != "output":
            continue
        # a tri-state output is Z where its three_state holds: its data arcs are sensitised while it drives
        truth = {fn.state_key(s, cp.inputs): fn.Z if pin.three_state and fn.eval_function(pin.three_state, s)
                 else fn.eval_function(pin.function, s) for s in fn.states(cp.inputs)}
        by_pin = {}
        for a in fn.arcs_from_table(cp.inputs, out, truth, split_senses=True):
            by_pin.setdefault(a.related_pin, []).append(a)
        for tg in pin.timing:
            if tg.timing_type not in SUPPORTED:
                raise PlaybackError(f"{model.name} {tg.related_pin}->{out}: playback of timing_type "
                                   f"{tg.timing_type} is not written yet")
            rp, sense = tg.related_pin, tg.timing_sense
            found = by_pin.get(rp, [])
            if sense == "non_unate" or tg.timing_type in EDGE_TYPES:
                states = [(s, ss) for a in found for s, ss in zip(a.side_states, a.state_senses)]
            else:
                states = [(s, ss) for a in found if a.timing_sense == sense for s, ss in zip(a.side_states, a.state_senses)]
                if not states:   # the file claims a sense the function does not have: run the pin's states
                    # under the senses the function gives them; the rows then show the edge ngspice
                    # makes against the one the file claims (check_library)
                    states = [(s, ss) for a in found for s, ss in zip(a.side_states, a.state_senses)]
            if tg.when:   # a state-dependent group holds its own state only
                states = [(s, ss) for s, ss in states if fn.eval_function(tg.when, s)]
            gi = len(groups)
            groups.append({"pin": out, "related_pin": rp, "timing_sense": sense or "", "timing_type": tg.timing_type,
                           "tables": tg.tables})
            for si, (side, ss) in enumerate(states):
                for rising in (True, False):
                    # the midpoints of the index of the tables of the output edge this state and input
                    # edge make (each table carries its own index)
                    t0 = edge_table(tg, fn.output_rises(ss, rising))
                    points = grid_points(t0) if on_grid else offgrid_points(t0, slew_pick, load_pick)
                    for i, j, slew, load in points:
                        specs.append(PointSpec(gi, si, rp, out, sense, ss, side, rising, i, j, slew, load,
                                               probe_setting(0.0)))
    return specs, groups


def check_library(lib_path: Path, cell: str, netlist: Path, lib: str, corner: str, workdir: Path,
                  kind: str = "rc", slew_pick=None, load_pick=None, log=print, held: bool = True,
                  edges: bool = True, on_grid: bool = False) -> pd.DataFrame:
    """One row per (timing group, table, off-grid point): the file's value, ngspice's, the error.

    The points are fixed by a rule, the same on every run: on each axis of a group's first table, the
    geometric midpoints of consecutive index values (never an index value), five of them spread
    evenly (`spread`: the first and the last interval always among them, so every point is off both
    grids, and one lies in the last interval of each axis); every slew with every load, for each
    input edge and each side state the file's function says sensitises the group.  slew_pick and
    load_pick choose other midpoints by their interval's index.  A flip-flop's edge groups (edges) and
    its setup and hold groups (held, check.setup_hold) are both played back unless one is turned off
    (a test that edits only one kind of group).  on_grid: the grid's own points instead (grid_points:
    each table's four corners and middle, where a value written wrong shows in full); the setup and hold
    tables are played back off the grid only."""
    header = kit.header(lib, corner)       # simulation conditions: the corner's, not the file's
    _, models = read_library(lib_path)
    model = next((m for m in models if m.name == cell), None)
    if model is None:
        raise PlaybackError(f"{lib_path}: no cell {cell}")
    cp = cell_ports(cell, netlist, header)
    ctx = Context(cp, header, netlist, kind, Path(workdir), log, lib, corner)
    # a tri-state output's own capacitance, as the file gives it (none: 0), is in the load a timer looks
    # its tables up at: each point attaches the index less it (arcs.combinational.external_load)
    ctx.own_capacitance = {o: p.edge_capacitances() or (0.0, 0.0) for o, p in model.pins.items() if p.three_state}
    if model.sequential:
        frames, stats = [], Stats()
        if edges:
            specs, groups = clock_specs(model, cp, header, slew_pick, load_pick, on_grid)
            rows, stats = run(ctx, clock_edges.KIND, specs, record_failures=True, stats=stats)
            frames.append(clock_rows(cell, groups, rows))
        if held and not on_grid:
            ctx.ff = SimpleNamespace(data=tuple(p for p in cp.inputs if p != clock_edges.clock_pin(model)))
            frames.append(setup_hold.rows(ctx, model, lambda o, d: clock_edges.after_edge(model, o, d), interpolate,
                                          midpoints, spread, stats, slew_pick, load_pick))
        frames = [f for f in frames if len(f)]
        return pd.concat(frames, ignore_index=True) if frames else pd.DataFrame()
    specs, groups = specs_for(model, cp, slew_pick, load_pick, on_grid)
    for s in specs:
        s.setting = probe_setting(point_ramp(header, s))
    rows, _ = run(ctx, COMBINATIONAL, specs, record_failures=True)
    return playback_rows(cell, groups, specs, rows)


def playback_rows(cell: str, groups: list[dict], specs: list[PointSpec], rows: pd.DataFrame) -> pd.DataFrame:
    """The runs of a combinational cell's points (rows: arc, input_rising, slew, load, out_rising, delay,
    transition, failure) against its groups' tables: one row per (group, table, point), the file's value,
    ngspice's and the error; a failed run, an edge the file lacks a table for or a sense ngspice
    contradicts is a row with its failure and an infinite error; a point asked for that leaves no row is
    an error."""
    if "failure" not in rows:
        rows = rows.assign(failure=np.nan)
    out = []
    for gi, g in enumerate(groups):
        sub = rows[rows.arc == gi]
        for rising in (True, False):
            part = sub[sub.input_rising == rising]
            for (slew, load), pts in part.groupby(["slew", "load"]):
                failed = pts.failure.dropna()
                seen = sorted(set(pts.out_rising.dropna().astype(bool)))
                edge_type = g["timing_type"] in EDGE_TYPES
                acts = not edge_type or EDGE_TYPES[g["timing_type"]] == rising
                for q in ("delay", "transition"):
                    # the edge the file predicts: from its timing_sense (non_unate: what was measured; an
                    # edge type: each edge it has a table for, on its acting edge only)
                    if edge_type:
                        edges = sorted({e for e in (True, False) if TABLE[(e, q)] in g["tables"]} | set(seen))
                    elif g["timing_sense"] == "non_unate":
                        # every run of the point failed: no edge was seen, each table the group has gets
                        # the failure (a point never leaves no row)
                        edges = seen or [e for e in (True, False) if TABLE[(e, q)] in g["tables"]]
                    else:
                        edges = [fn.output_rises(g["timing_sense"], rising)]
                    for out_rising in edges:
                        name = TABLE[(out_rising, q)]
                        tab = g["tables"].get(name)
                        failure = failed.iloc[0] if len(failed) else ""
                        if edge_type and not acts and out_rising in seen:
                            lib_value, spice, err = np.nan, np.nan, np.inf    # the file says no change here
                            failure = (f"the output {'rises' if out_rising else 'falls'} on {g['related_pin']} "
                                       f"{'rising' if rising else 'falling'}, where a {g['timing_type']} group "
                                       "says it does not change")
                        elif edge_type and not acts:
                            continue        # the file says no change on this edge, and ngspice shows none
                        elif tab is None:   # an edge the group must have a table for (ngspice shows it, or the
                            lib_value, err = np.nan, np.inf     # sense claims it) and the file has none
                            spice = np.nan
                            failure = failure or (f"the file has no {name} in the {g['related_pin']}->{g['pin']} "
                                                  f"{g['timing_type']} group for the output "
                                                  f"{'rising' if out_rising else 'falling'} on {g['related_pin']} "
                                                  f"{'rising' if rising else 'falling'}")
                        elif edge_type and out_rising not in seen:
                            lib_value, spice, err = np.nan, np.nan, np.inf    # a table of an edge never seen
                            failure = (f"ngspice: the output does not {'rise' if out_rising else 'fall'} on "
                                       f"{g['related_pin']} {'rising' if rising else 'falling'}, as {name} says")
                        elif len(failed) == 0 and out_rising not in seen:   # a unate group's claimed edge
                            lib_value = interpolate(tab.index_1, tab.index_2, tab.values, slew, load)
                            spice, err = np.nan, np.inf      # the file's edge is not the one ngspice shows
                            failure = (f"ngspice: the output {'falls' if out_rising else 'rises'} on "
                                       f"{g['related_pin']} {'rising' if rising else 'falling'}, where timing_sense "
                                       f"{g['timing_sense']} says it {'rises' if out_rising else 'falls'}")
                        else:
                            lib_value = interpolate(tab.index_1, tab.index_2, tab.values, slew, load)
                            ok = pts if g["timing_sense"] != "non_unate" and not edge_type else pts[pts.out_rising == out_rising]
                            spice = float(ok[q].max()) if len(failed) == 0 else np.nan
                            err = (lib_value - spice) / abs(spice) * 100 if np.isfinite(spice) else np.inf
                        out.append({"cell": cell, "pin": g["pin"], "related_pin": g["related_pin"],
                                    "timing_sense": g["timing_sense"], "timing_type": g["timing_type"], "table": name,
                                    "input_edge": "rise" if rising else "fall", "slew": slew, "load": load,
                                    "liberty": lib_value, "spice": spice, "err_pct": err, "failure": failure})
    out = pd.DataFrame(out)
    # every point asked for has its rows: a (group, input edge, slew, load) of the specs with none is an error
    asked = {(s.arc, s.input_rising, s.slew, s.load) for s in specs}
    got = set() if out.empty else {(gi, ie == "rise", sl, ld) for gi, g in enumerate(groups)
                                   for ie, sl, ld in out[(out.pin == g["pin"]) & (out.related_pin == g["related_pin"])
                                                         & (out.timing_sense == g["timing_sense"])
                                                         & (out.timing_type == g["timing_type"])]
                                   [["input_edge", "slew", "load"]].itertuples(index=False)}
    missing = sorted(asked - got, key=str)
    if missing:
        gi, rising, slew, load = missing[0]
        g = groups[gi]
        raise PlaybackError(f"{cell} {g['related_pin']}->{g['pin']} {g['timing_type']}: {len(missing)} asked "
                            f"point(s) left no row, first input {'rising' if rising else 'falling'} at "
                            f"{slew * 1e12:.1f} ps, {load * 1e15:.2f} fF")
    return out


def clock_specs(model: Cell, cp: CellPorts, header, slew_pick=None, load_pick=None, on_grid: bool = False):
    """Clock-train points (check.clock_edges) for every timing group of a flip-flop: each an edge
    group from the ff group's clock; any other group of a sequential cell is an error naming it."""
    if model.sequential != "ff":
        raise PlaybackError(f"{model.name}: playback of a {model.sequential} group is not written yet")
    clock = clock_edges.clock_pin(model)
    data = [p for p in cp.inputs if p != clock]
    specs, groups = [], []
    for out, pin in model.pins.items():
        if pin.direction != "output":
            continue
        for tg in pin.timing:
            if tg.timing_type not in EDGE_TYPES or tg.related_pin != clock:
                raise PlaybackError(f"{model.name} {tg.related_pin}->{out}: playback of a flip-flop's "
                                    f"{tg.timing_type} group is not written yet (edge groups from {clock} only)")
            lo, hi = clock_edges.toggle_pair(model, out, data)
            t0 = _first_table(tg)
            points = grid_points(t0) if on_grid else offgrid_points(t0, slew_pick, load_pick)
            data_slew = min(x for x in t0.index_1 if x > 0)
            gi = len(groups)
            groups.append({"pin": out, "related_pin": clock, "timing_sense": tg.timing_sense or "",
                           "timing_type": tg.timing_type, "tables": tg.tables,
                           "points": {(i, j): (sl, ld) for i, j, sl, ld in points}})
            for i, j, slew, load in points:
                gap, tmax = clock_edges.first_gap(header, tg.tables, slew, load)
                specs.append(clock_edges.ClockPoint(gi, out, clock, tg.timing_type, i, j, slew, load, lo, hi,
                                                    data_slew, gap, tmax))
    return specs, groups


def clock_rows(cell: str, groups: list[dict], rows: pd.DataFrame) -> pd.DataFrame:
    """check_library's rows from the clock-train points: on the acting edge the file's value against
    ngspice's for each table it has (an output edge ngspice did not show there: err inf); on the other
    edge, an output that crossed its threshold is an error on the tables of that output edge."""
    out = []
    edge, clock = {True: "rise", False: "fall"}, {True: "rising", False: "falling"}
    for gi, g in enumerate(groups):
        acting = EDGE_TYPES[g["timing_type"]]
        for r in rows[rows["group"] == gi].to_dict("records"):
            slew, load = g["points"][(int(r["i_slew"]), int(r["i_load"]))]
            failed = r.get("failure") if isinstance(r.get("failure"), str) else ""
            point = {"cell": cell, "pin": g["pin"], "related_pin": g["related_pin"], "timing_sense": g["timing_sense"],
                     "timing_type": g["timing_type"], "slew": slew, "load": load}
            for out_rising in (True, False):
                key = edge[out_rising]
                seen = pd.notna(r.get(f"delay_{key}"))
                for q in ("delay", "transition"):
                    name = TABLE[(out_rising, q)]
                    tab = g["tables"].get(name)
                    if tab is not None:
                        lib_value = interpolate(tab.index_1, tab.index_2, tab.values, slew, load)
                        spice, failure = np.nan, failed
                        if not failed and not seen:
                            failure = (f"ngspice: the output does not {key} on {g['related_pin']} {clock[acting]}, "
                                       f"as {name} says: {r.get(f'why_{key}') or 'no such edge'}")
                        elif not failed:
                            spice = float(r[f"{q}_{key}"])
                        err = (lib_value - spice) / abs(spice) * 100 if np.isfinite(spice) else np.inf
                        out.append({**point, "table": name, "input_edge": edge[acting], "liberty": lib_value,
                                    "spice": spice, "err_pct": err, "failure": failure})
                    if not failed and r.get(f"other_{key}") in (True, np.True_):
                        out.append({**point, "table": name, "input_edge": edge[not acting], "liberty": np.nan,
                                    "spice": np.nan, "err_pct": np.inf,
                                    "failure": f"the output {key}s on {g['related_pin']} {clock[not acting]}, where "
                                               f"a {g['timing_type']} group says it does not change"})
    cols = ["cell", "pin", "related_pin", "timing_sense", "timing_type", "table", "input_edge", "slew", "load",
            "liberty", "spice", "err_pct", "failure"]
    return pd.DataFrame(out, columns=cols)


def is_constraint(rows: pd.DataFrame) -> pd.Series:
    """Rows of setup and hold tables (check.setup_hold): judged in ps, not in %."""
    return rows.timing_type.isin(setup_hold.GROUPS)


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
    """A characterised cell's Liberty played back against ngspice on its own netlist at the off-grid
    points and at the grid's own corners and middle (check_library, column `where`: offgrid, ongrid); the
    rows written to paths.offgrid_path, which compare judges."""
    paths.require_results([cell], lib, corner, kind, build, (".lib",))
    lib_file = paths.out_dir(build, lib, corner, kind) / f"{cell}.lib"
    net, work = netlist_path(cell, kind, build, lib), paths.work_dir(build, lib, corner, kind, cell)
    rows = pd.concat([check_library(lib_file, cell, net, lib, corner, work / "offgrid", kind, log=log).assign(where="offgrid"),
                      check_library(lib_file, cell, net, lib, corner, work / "ongrid", kind, log=log, on_grid=True
                                    ).assign(where="ongrid")], ignore_index=True)
    if rows.empty:
        raise PlaybackError(f"{lib_file}: {cell} has no timing group to play back")
    rows["index"] = index_notes(lib_file, cell, lib_file.with_suffix(".stats.json"), rows)
    out = paths.offgrid_path(build, lib, corner, kind, cell)
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    rows.to_csv(tmp, index=False)
    tmp.replace(out)
    return out


def index_notes(lib_file: Path, cell: str, stats_file: Path, rows: pd.DataFrame) -> list[str]:
    """Per playback row: its table's index as rows x columns, with "at the cap" where the cell's
    refinement stopped at a cap with probes still missing on that table's grid (<cell>.stats.json,
    characterize.refine); "" for a row of no table of the file."""
    _, models = read_library(lib_file)
    model = next(m for m in models if m.name == cell)
    capped = set()
    if stats_file.is_file():
        for r in json.loads(stats_file.read_text()).get("refinement", []):
            if r["capped"]:
                edges = ("rise", "fall") if r["edge"] == "both" else (r["edge"],)
                capped |= {(r["pin"], r["related_pin"], e) for e in edges}
    shapes = {}
    for out, pin in model.pins.items():
        for tg in pin.timing:
            for name, tab in tg.tables.items():
                if tab.index_1 and tab.index_2:
                    edge = "rise" if "rise" in name else "fall"
                    cap = " at the cap" if (out, tg.related_pin, edge) in capped else ""
                    shapes[(out, tg.related_pin, name)] = f"{len(tab.index_1)}x{len(tab.index_2)}{cap}"
    return [shapes.get((r.pin, r.related_pin, r.table), "") for r in rows.itertuples()]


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

