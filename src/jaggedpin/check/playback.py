"""Play a Liberty file back against direct transistor-level runs, at points no table saw.

What a timing tool would compute from the file (the table interpolated as OpenSTA does, the
output edge its timing_sense implies, its own units) is set beside ngspice on the netlist, at
off-grid (slew, load) points between the file's own index values.  Each arc's worst error is
named, so a planted fault (rise and fall swapped, a unit off by 1000, a wrong timing_sense, a
transistor changed in the netlist) shows on the arc it hits.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..arcs.combinational import KIND as COMBINATIONAL
from ..arcs.combinational import TABLE_OF as TABLE
from ..arcs.combinational import PointSpec, point_ramp, probe_setting
from ..characterize.ports import CellPorts, cell_ports
from ..characterize.runner import Context, run
from ..liberty.read import read_library
from ..errors import JaggedpinError
from ..model import Cell
from ..model import function as fn


class PlaybackError(JaggedpinError):
    """A Liberty file cannot be played back (no such cell, a group kind not supported yet)."""

# A point passes within 5% of ngspice.  Points where the delay passes near zero (slow input, small
# load: the output crosses its threshold while the input still ramps) can miss it by a few ps; such
# rows are figures not yet met and stand in the one list of them (GAPS.md), never under a wider bound.
TOLERANCE_PCT = 5.0
# timing types this playback can run (a group of another type is an error naming it, never skipped)
SUPPORTED = ("combinational",)


def _segment(axis: np.ndarray, x: float) -> int:
    """Index i of the axis segment [axis[i], axis[i+1]] used for x (end segments extrapolate)."""
    i = int(np.searchsorted(axis, x, side="right")) - 1
    return min(max(i, 0), len(axis) - 2)


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """Bilinear interpolation in the axis values, linear extrapolation from the end segments:
    what OpenSTA's table model does for a 2-D table (tests/test_release.py checks it against sta)."""
    a1, a2, v = np.asarray(index_1, float), np.asarray(index_2, float), np.asarray(values, float)
    i, j = _segment(a1, x), _segment(a2, y)
    u = (x - a1[i]) / (a1[i + 1] - a1[i])
    w = (y - a2[j]) / (a2[j + 1] - a2[j])
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
                 + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])


def spread(n: int, k: int = 5) -> list[int]:
    """k indices spread evenly over range(n), first and last included."""
    return sorted({int(round(x)) for x in np.linspace(0, n - 1, min(k, n))})


def midpoints(axis, which=None) -> list[float]:
    """Geometric midpoints of consecutive index values (the grids are geometric): never on the grid."""
    a = list(axis)
    mids = [float(np.sqrt(a[k] * a[k + 1])) if a[k] > 0 else (a[k] + a[k + 1]) / 2 for k in range(len(a) - 1)]
    which = spread(len(mids)) if which is None else which
    return [mids[k] for k in which if k < len(mids)]


def _first_table(tg):
    return next(iter(tg.tables.values()))


def specs_for(model: Cell, cp: CellPorts, slew_pick, load_pick) -> tuple[list[PointSpec], list[dict]]:
    """Direct-run points for every timing group of a cell model, under the side states that the
    model's own function says sensitise it with the group's timing_sense."""
    specs, groups = [], []
    for out, pin in model.pins.items():
        if pin.direction != "output":
            continue
        truth = {fn.state_key(s, cp.inputs): fn.eval_function(pin.function, s) for s in fn.states(cp.inputs)}
        by_pin = {}
        for a in fn.arcs_from_table(cp.inputs, out, truth, split_senses=True):
            by_pin.setdefault(a.related_pin, []).append(a)
        for tg in pin.timing:
            if tg.timing_type not in SUPPORTED:
                raise PlaybackError(f"{model.name} {tg.related_pin}->{out}: playback of timing_type "
                                   f"{tg.timing_type} is not written yet")
            rp, sense = tg.related_pin, tg.timing_sense
            found = by_pin.get(rp, [])
            if sense == "non_unate":
                states = [(s, ss) for a in found for s, ss in zip(a.side_states, a.state_senses)]
            else:
                states = [(s, ss) for a in found if a.timing_sense == sense for s, ss in zip(a.side_states, a.state_senses)]
                if not states:   # the file claims a sense the function does not have: run the pin's
                    states = [(s, sense) for a in found for s in a.side_states]   # states as claimed
            if tg.when:   # a state-dependent group holds its own state only
                states = [(s, ss) for s, ss in states if fn.eval_function(tg.when, s)]
            gi = len(groups)
            t0 = _first_table(tg)
            slews, loads = midpoints(t0.index_1, slew_pick), midpoints(t0.index_2, load_pick)
            groups.append({"pin": out, "related_pin": rp, "timing_sense": sense, "tables": tg.tables,
                           "slews": slews, "loads": loads})
            for si, (side, ss) in enumerate(states):
                for rising in (True, False):
                    for i, slew in enumerate(slews):
                        for j, load in enumerate(loads):
                            specs.append(PointSpec(gi, si, rp, out, sense, ss, side, rising, i, j, slew, load,
                                                   probe_setting(0.0)))
    return specs, groups


def check_library(lib_path: Path, cell: str, netlist: Path, lib: str, corner: str, workdir: Path,
                  kind: str = "rc", slew_pick=None, load_pick=None, log=print) -> pd.DataFrame:
    """One row per (timing group, table, off-grid point): the file's value, ngspice's, the error."""
    header = kit.header(lib, corner)       # simulation conditions: the corner's, not the file's
    _, models = read_library(lib_path)
    model = next((m for m in models if m.name == cell), None)
    if model is None:
        raise PlaybackError(f"{lib_path}: no cell {cell}")
    cp = cell_ports(cell, netlist, header)
    specs, groups = specs_for(model, cp, slew_pick, load_pick)
    for s in specs:
        s.setting = probe_setting(point_ramp(header, s))
    ctx = Context(cp, header, netlist, kind, Path(workdir), log, lib, corner)
    rows, _ = run(ctx, COMBINATIONAL, specs, record_failures=True)
    if "failure" not in rows:
        rows["failure"] = np.nan
    out = []
    for gi, g in enumerate(groups):
        sub = rows[rows.arc == gi]
        for rising in (True, False):
            part = sub[sub.input_rising == rising]
            for (i, j), pts in part.groupby(["i_slew", "i_load"]):
                slew, load = g["slews"][int(i)], g["loads"][int(j)]
                failed = pts.failure.dropna()
                for q in ("delay", "transition"):
                    # the edge the file predicts: from its timing_sense (non_unate: what was measured)
                    if g["timing_sense"] == "non_unate":
                        edges = sorted(set(pts.out_rising.dropna().astype(bool)))
                    else:
                        edges = [fn.output_rises(g["timing_sense"], rising)]
                    for out_rising in edges:
                        name = TABLE[(out_rising, q)]
                        tab = g["tables"].get(name)
                        if tab is None:
                            continue
                        lib_value = interpolate(tab.index_1, tab.index_2, tab.values, slew, load)
                        ok = pts if g["timing_sense"] != "non_unate" else pts[pts.out_rising == out_rising]
                        spice = float(ok[q].max()) if len(failed) == 0 else np.nan
                        err = (lib_value - spice) / abs(spice) * 100 if np.isfinite(spice) else np.inf
                        out.append({"cell": cell, "pin": g["pin"], "related_pin": g["related_pin"],
                                    "timing_sense": g["timing_sense"], "table": name,
                                    "input_edge": "rise" if rising else "fall", "slew": slew, "load": load,
                                    "liberty": lib_value, "spice": spice, "err_pct": err,
                                    "failure": failed.iloc[0] if len(failed) else ""})
    return pd.DataFrame(out)


def worst_by_arc(rows: pd.DataFrame) -> pd.DataFrame:
    """Worst |error| per (cell, arc, table), largest first; `flagged` where a point is over the
    tolerance.  abs_s is the same worst error in seconds."""
    r = rows.assign(abs_err=rows.err_pct.abs(), abs_s=(rows.liberty - rows.spice).abs())
    r["over"] = ~(r.abs_err <= TOLERANCE_PCT)
    keys = ["cell", "pin", "related_pin", "timing_sense", "table"]
    r["rank"] = r.abs_err.fillna(np.inf).clip(upper=1e8)
    idx = r.groupby(keys)["rank"].idxmax()
    w = r.loc[idx].sort_values("rank", ascending=False).reset_index(drop=True)
    w["flagged"] = w.over
    return w.drop(columns=["rank"])
