"""Our tables against the kit's shipped tables: per-point errors and per-table statistics.

Shipped values are read for comparison only.  Errors are signed, (ours - shipped) / shipped, in
percent, point by point on the shipped grid (ours is measured on the same grid: our own table's where it
holds the shipped points, else the comparison tables run on the corner's shipped grid).
"""
from __future__ import annotations

import copy
from pathlib import Path

import numpy as np
import pandas as pd

from . import cells, kit
from .tables import load

COLUMNS = ["corner", "cell", "pin", "related_pin", "timing_sense", "table", "netlist", "n_points",
           "median_abs_err_pct", "p90_abs_err_pct", "max_abs_err_pct", "median_signed_err_pct"]


class CompareError(Exception):
    """Our model and the shipped cell do not line up (missing arc, other grid)."""


def point_errors(model: dict, shipped: dict, header: kit.Header) -> pd.DataFrame:
    """One row per table point: ours, shipped (both SI) and the signed error in percent."""
    t, c = header.time_unit, header.capacitive_load_unit
    rows = []
    for pin_name, pin in model["pins"].items():
        if pin["direction"] == "input":
            ref = shipped["pins"].get(pin_name, {})
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if ref.get(k):
                    rows.append({"pin": pin_name, "related_pin": "", "timing_sense": "", "table": k,
                                 "i_slew": 0, "i_load": 0, "slew": np.nan, "load": np.nan,
                                 "ours": pin[k], "shipped": ref[k] * c})
            continue
        ship_timing = shipped["pins"].get(pin_name, {}).get("timing", [])
        for tg in pin["timing"]:
            ref = [s for s in ship_timing if s["related_pin"] == tg["related_pin"]
                   and s["timing_sense"] == tg["timing_sense"]]
            if tg.get("when"):
                # a state-dependent group: the shipped group of the same state, by logic, not text
                ins = [p for p, v in model["pins"].items() if v["direction"] == "input"]
                ref = [s for s in ref if s.get("when") and cells.same_function(ins, s["when"], tg["when"])]
            elif len(ref) > 1:
                raise CompareError(f"{model['name']}: {len(ref)} shipped {tg['related_pin']}->{pin_name} "
                                   f"{tg['timing_sense']} groups and ours has no `when` to choose one")
            if not ref:
                raise CompareError(f"{model['name']}: shipped library has no {tg['related_pin']}->{pin_name} "
                                   f"{tg['timing_sense']} arc")
            for name, tab in tg["tables"].items():
                st = ref[0]["tables"].get(name)
                if st is None:
                    continue
                what = f"{model['name']} {tg['related_pin']}->{pin_name} {name}"
                if name in tg.get("compare_tables", {}):
                    # our tables use the reference corner's grid; this corner's shipped grid was run
                    # for the comparison (characterize.liberty_grids)
                    tab = tg["compare_tables"][name]
                ours = np.array(tab["values"])
                theirs = np.array(st["values"]) * t
                # our grid holds the shipped one (and may hold more points): compare on the shipped points
                ii = _positions(np.array(st["index_1"]) * t, tab["index_1"], what)
                jj = _positions(np.array(st["index_2"]) * c, tab["index_2"], what)
                for i, (oi, slew) in enumerate(zip(ii, np.array(st["index_1"]) * t)):
                    for j, (oj, load_) in enumerate(zip(jj, np.array(st["index_2"]) * c)):
                        rows.append({"pin": pin_name, "related_pin": tg["related_pin"],
                                     "timing_sense": tg["timing_sense"], "table": name, "i_slew": i, "i_load": j,
                                     "slew": slew, "load": load_, "ours": ours[oi, oj], "shipped": theirs[i, j]})
    df = pd.DataFrame(rows)
    df["err_pct"] = (df.ours - df.shipped) / df.shipped.abs() * 100.0
    return df


def on_shipped_grid(model: dict) -> dict:
    """A copy of a model whose tables are those run on the corner's shipped grid where it has them
    (characterize.add_compare_tables), for comparisons point by point with the shipped tables."""
    m = copy.deepcopy(model)
    for pin in m["pins"].values():
        for tg in pin.get("timing", []):
            tg["tables"] = {**tg["tables"], **tg.pop("compare_tables", {})}
    return m


def _positions(shipped_axis, our_axis, what: str) -> list[int]:
    """Where each shipped index value sits in our index (ours is a superset of the shipped grid)."""
    ours = np.asarray(our_axis, float)
    pos = []
    for x in shipped_axis:
        k = int(np.argmin(np.abs(ours - x)))
        if not np.isclose(ours[k], x, rtol=1e-6, atol=0):
            raise CompareError(f"{what}: shipped index value {x:.6g} is not on our grid")
        pos.append(k)
    return pos


def summarize(points: pd.DataFrame) -> pd.DataFrame:
    """One row per (cell, pin, related_pin, timing_sense, table, netlist)."""
    keys = ["corner", "cell", "pin", "related_pin", "timing_sense", "table", "netlist"]
    out = []
    for key, g in points.groupby(keys, sort=False):
        e = g.err_pct.to_numpy()
        out.append(dict(zip(keys, key), n_points=len(e), median_abs_err_pct=np.median(np.abs(e)),
                        p90_abs_err_pct=np.percentile(np.abs(e), 90), max_abs_err_pct=np.abs(e).max(),
                        median_signed_err_pct=np.median(e)))
    return pd.DataFrame(out, columns=COLUMNS)


def compare_models(model_paths: list[Path], lib: str, corner: str) -> pd.DataFrame:
    """Point errors of several cell models (JSON from characterize) against the shipped library."""
    header = kit.header(lib, corner)
    frames = []
    for p in model_paths:
        m = load(p)
        df = point_errors(m, kit.shipped_cell(m["name"], lib, corner), header)
        df.insert(0, "corner", corner)
        df.insert(1, "cell", m["name"])
        df.insert(2, "netlist", m.get("netlist", "rc"))
        frames.append(df)
    return pd.concat(frames, ignore_index=True)


TABLE_EDGES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def edge_of(table: str) -> str:
    """Output edge a table describes: rise or fall (pin capacitances: their own name)."""
    if table in ("cell_rise", "rise_transition"):
        return "rise"
    if table in ("cell_fall", "fall_transition"):
        return "fall"
    return table
