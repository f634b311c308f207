"""Our tables against the kit's shipped tables: per-point errors and per-table statistics.

Shipped values are read for comparison only.  Errors are signed, (ours - shipped) / shipped, in
percent, point by point on the shipped grid (every index of ours starts from the corner's shipped one and
keeps its points, characterize.grids).  Any table kind and any group (timing, internal_power), pin
capacitances and leakage are compared alike.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..errors import JaggedpinError
from ..characterize.grids import own_loads
from ..model import Cell, Table, load
from ..model import function as fn

COLUMNS = ["corner", "cell", "pin", "related_pin", "timing_sense", "timing_type", "table", "netlist", "n_points",
           "median_abs_err_pct", "p90_abs_err_pct", "max_abs_err_pct", "median_signed_err_pct"]
PIN_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance")


class CompareError(JaggedpinError):
    """Our model and the shipped cell do not line up (missing arc, other grid)."""


def _same_when(inputs: list[str], a: str | None, b: str | None) -> bool:
    if not a or not b:
        return not a and not b
    return fn.same_function(inputs, a, b)


def _matching_group(ours, theirs: list, inputs: list[str], what: str, key):
    """The shipped group of the same kind (key: related_pin, timing_sense ...) and the same `when`
    (by logic, not text).  Without a `when` on ours, the one unconditional shipped group."""
    ref = [s for s in theirs if key(s) == key(ours)]
    if ours.when:
        ref = [s for s in ref if s.when and fn.same_function(inputs, s.when, ours.when)]
    else:
        plain = [s for s in ref if not s.when]
        if len(plain) == 1:
            ref = plain
        elif len(ref) > 1:
            raise CompareError(f"{what}: {len(ref)} shipped groups and ours has no `when` to choose one")
    if not ref:
        raise CompareError(f"{what}: the shipped library has no such group")
    return ref[0]


def written_timing_types() -> set[str]:
    """The timing_type values some kind of arcs.KINDS writes."""
    from ..arcs import KINDS
    return {t for k in KINDS for t in k.timing_types}


def own_capacitances(model: Cell, shipped: Cell, pin: str) -> tuple[tuple[float, float], tuple[float, float]] | None:
    """A tri-state output's own (rise, fall) capacitance, ours and the kit's, by which each reads its load
    index (characterize.grids.own_loads); None for an output that is not tri-state.  The kit's pin has
    it and ours not: an error (OpenSTA would count no load of ours on a shared net)."""
    ours, ref = model.pins[pin], shipped.pins.get(pin)
    if ours.direction == "input" or not (ours.three_state or (ref is not None and ref.three_state)):
        return None
    theirs = ref.edge_capacitances() if ref is not None else None
    mine = ours.edge_capacitances()
    if theirs is None:
        raise CompareError(f"{model.name} {pin}: the shipped tri-state output has no capacitance to read its index by")
    if mine is None:
        raise CompareError(f"{model.name} {pin}: the shipped tri-state output has capacitance; ours does not")
    return mine, theirs


def index_of_ours(own, table: str, loads, what: str) -> list[float]:
    """The shipped load index values `loads` of a table, as ours holds them: a tri-state output's (own:
    own_capacitances) the kit's less its Z plus ours (characterize.grids.own_loads), others' as they are."""
    if own is None:
        return list(loads)
    if edge_of(table) not in ("rise", "fall"):
        raise CompareError(f"{what}: a tri-state output's table of no output edge")
    k = 0 if edge_of(table) == "rise" else 1
    return own_loads(loads, own[1][k], own[0][k])


def _table_rows(ours: Table, theirs: Table, what: str, base: dict, own=None) -> list[dict]:
    """One row per shipped point of a table: ours and the shipped value, both SI.  own: a tri-state output's
    (ours, the kit's) (rise, fall) capacitance (own_capacitances): the shipped load index is read as the
    load outside the cell plus the kit's own pin, and found in ours as that load plus our own pin."""
    if ours.kind != theirs.kind:
        raise CompareError(f"{what}: our table is {ours.kind}, the shipped one {theirs.kind}")
    vo, vt = np.array(ours.values), np.array(theirs.values)
    if not theirs.index_2:      # one variable: one row of values along index_1
        vo, vt = vo.reshape(-1, 1), vt.reshape(-1, 1)
    ii = positions(theirs.index_1, ours.index_1, what)
    loads = index_of_ours(own, base["table"], theirs.index_2, what) if theirs.index_2 else []
    # a Z capacitance read back from Liberty has 6 digits: its index values match ours within 1e-5
    jj = positions(loads, ours.index_2, what, 1e-6 if own is None else 1e-5) if theirs.index_2 else [0]
    y_axis = theirs.index_2 if theirs.index_2 else [np.nan]
    rows = []
    for i, (oi, x) in enumerate(zip(ii, theirs.index_1)):
        for j, (oj, y) in enumerate(zip(jj, y_axis)):
            rows.append({**base, "i_slew": i, "i_load": j, "slew": x, "load": y,
                         "ours": vo[oi, oj], "shipped": vt[i, j]})
    return rows


def point_errors(model: Cell, shipped: Cell) -> pd.DataFrame:
    """One row per compared point: ours, shipped (both SI) and the signed error in percent."""
    rows = []
    inputs = model.inputs
    matched: set[int] = set()
    for pin_name, pin in model.pins.items():
        ref = shipped.pins.get(pin_name)
        if pin.direction == "input":
            for k in PIN_ATTRIBUTES:
                theirs = getattr(ref, k) if ref else None
                if theirs and getattr(pin, k) is None:
                    raise CompareError(f"{model.name} {pin_name}: the shipped pin has {k}; ours does not")
                if theirs:
                    rows.append({"pin": pin_name, "related_pin": "", "timing_sense": "", "when": "", "table": k,
                                 "i_slew": 0, "i_load": 0, "slew": np.nan, "load": np.nan,
                                 "ours": getattr(pin, k), "shipped": theirs})
        own = own_capacitances(model, shipped, pin_name)
        for tg in pin.timing:
            what = f"{model.name} {tg.related_pin}->{pin_name} {tg.timing_sense or ''} {tg.timing_type}"
            theirs = ref.timing if ref else []
            if tg.when and not any(s.when and s.related_pin == tg.related_pin and s.timing_type == tg.timing_type
                                   for s in theirs):
                continue   # our state group has no shipped counterpart (hd has none): the default group is compared
            st = _matching_group(tg, theirs, inputs, what,
                                 lambda g: (g.related_pin, g.timing_sense, g.timing_type))
            matched.add(id(st))
            lacking = sorted(set(st.tables) - set(tg.tables))
            if lacking:
                raise CompareError(f"{what}: the shipped group has {', '.join(lacking)}; ours does not")
            for name, tab in tg.tables.items():
                if name not in st.tables:
                    continue    # a table of ours the kit's group lacks: nothing to compare it with
                base = {"pin": pin_name, "related_pin": tg.related_pin, "timing_sense": tg.timing_sense,
                        "when": tg.when or "", "table": name, "timing_type": tg.timing_type or ""}
                rows += _table_rows(tab, st.tables[name], f"{what} {name}", base, own)
        for pg in pin.internal_power:
            what = f"{model.name} {pin_name} internal_power {pg.related_pin or ''}"
            sp = _matching_group(pg, ref.internal_power if ref else [], inputs, what, lambda g: g.related_pin)
            for name, tab in pg.tables.items():
                if name in sp.tables:
                    base = {"pin": pin_name, "related_pin": pg.related_pin or "", "timing_sense": "",
                            "when": pg.when or "", "table": name}
                    rows += _table_rows(tab, sp.tables[name], f"{what} {name}", base, own)
    for pin_name, ref in shipped.pins.items():      # every shipped input pin is one of ours
        if ref.direction == "input" and pin_name not in model.pins:
            raise CompareError(f"{model.name} {pin_name}: a shipped input pin our model lacks")
    # every shipped timing group of a type our kinds write has a counterpart (the others are GAPS.md's
    # notbuilt/timing_type rows, report.unbuilt, from the same arcs.KINDS)
    for pin_name, ref in shipped.pins.items():
        for s in ref.timing:
            if id(s) not in matched and (s.timing_type or "combinational") in written_timing_types():
                raise CompareError(f"{model.name} {s.related_pin}->{pin_name} {s.timing_type or 'combinational'}"
                                   f"{' when ' + s.when if s.when else ''}: the shipped library has this group; "
                                   "our model has none")
    for lk in model.leakage_power:
        match = [s for s in shipped.leakage_power if _same_when(inputs, s.when, lk.when)]
        if match:
            rows.append({"pin": "", "related_pin": "", "timing_sense": "", "when": lk.when or "",
                         "table": "leakage_power", "i_slew": 0, "i_load": 0, "slew": np.nan, "load": np.nan,
                         "ours": lk.value, "shipped": match[0].value})
    if model.cell_leakage_power is not None and shipped.cell_leakage_power:
        rows.append({"pin": "", "related_pin": "", "timing_sense": "", "when": "", "table": "cell_leakage_power",
                     "i_slew": 0, "i_load": 0, "slew": np.nan, "load": np.nan,
                     "ours": model.cell_leakage_power, "shipped": shipped.cell_leakage_power})
    df = pd.DataFrame(rows, columns=["pin", "related_pin", "timing_sense", "timing_type", "when", "table", "i_slew", "i_load",
                                     "slew", "load", "ours", "shipped"])
    df["timing_type"] = df["timing_type"].fillna("")
    df["err_pct"] = (df.ours - df.shipped) / df.shipped.abs() * 100.0
    return df


def worst_table(model: Cell, pin: str, related_pin: str, table: str) -> Table | None:
    """One table of an arc, worst (largest) point by point over the arc's timing groups (xnor2 has a
    positive_unate and a negative_unate group); None when no group has it.

    The unconditional groups where the arc has any: a `when` group holds one side state, which the
    default group already covers (the slowest state).  Without unconditional groups (hdll: one group per
    state), all of them: the tables of one output edge of a pin pair share one index (characterize.grids),
    and groups of different grids are refused by name, never reduced."""
    groups = [t for t in model.pins[pin].timing if t.related_pin == related_pin and table in t.tables]
    groups = [t for t in groups if not t.when] or groups
    if not groups:
        return None
    tabs = [t.tables[table] for t in groups]
    first = tabs[0]
    if any(t.index_1 != first.index_1 or t.index_2 != first.index_2 for t in tabs[1:]):
        shapes = sorted({np.array(t.values).shape for t in tabs})
        raise CompareError(f"{model.name} {related_pin}->{pin} {table}: its timing groups hold tables on "
                           f"different grids {shapes}; no worst case over them")
    values = np.maximum.reduce([np.array(t.values, float) for t in tabs])
    return Table(first.kind, list(first.index_1), list(first.index_2), values.tolist())


def positions(shipped_axis, our_axis, what: str, rtol: float = 1e-6) -> list[int]:
    """Where each shipped index value sits in our index (ours is a superset of the shipped grid)."""
    ours = np.asarray(our_axis, float)
    pos = []
    for x in shipped_axis:
        k = int(np.argmin(np.abs(ours - x)))
        if not np.isclose(ours[k], x, rtol=rtol, atol=0):
            raise CompareError(f"{what}: shipped index value {x:.6g} is not on our grid")
        pos.append(k)
    return pos


def summarize(points: pd.DataFrame) -> pd.DataFrame:
    """One row per (cell, pin, related_pin, timing_sense, table, netlist)."""
    keys = ["corner", "cell", "pin", "related_pin", "timing_sense", "timing_type", "table", "netlist"]
    out = []
    for key, g in points.groupby(keys, sort=False, dropna=False):
        e = g.err_pct.to_numpy()
        out.append(dict(zip(keys, key), n_points=len(e), median_abs_err_pct=np.median(np.abs(e)),
                        p90_abs_err_pct=np.percentile(np.abs(e), 90), max_abs_err_pct=np.abs(e).max(),
                        median_signed_err_pct=np.median(e)))
    return pd.DataFrame(out, columns=COLUMNS)


def compare_models(model_paths: list[Path], lib: str, corner: str) -> pd.DataFrame:
    """Point errors of several cell models (JSON from characterize) against the shipped library."""
    frames = []
    for p in model_paths:
        m = load(p)
        df = point_errors(m, kit.shipped_cell(m.name, lib, corner))
        df.insert(0, "corner", corner)
        df.insert(1, "cell", m.name)
        df.insert(2, "netlist", m.netlist or "rc")
        frames.append(df)
    return pd.concat(frames, ignore_index=True)


TABLE_EDGES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def edge_of(table: str) -> str:
    """Output edge a table describes: rise or fall (pin capacitances: their own name)."""
    if table in ("cell_rise", "rise_transition", "rise_power", "rise_constraint"):
        return "rise"
    if table in ("cell_fall", "fall_transition", "fall_power", "fall_constraint"):
        return "fall"
    return table
