"""The entries of a Liberty cell that are not tables, against what ngspice shows.

- function and three_state: a DC operating point for every input state (combinational cells), each
  tri-state output held through PROBE_R at mid-supply: a level above HIGH_PCT of the output's supply
  is 1, below LOW_PCT is 0, within MID_PCT of mid-supply on a tri-state output is Z (driven outputs sit
  within a fraction of a percent of a rail); anything else is no level, a mismatch.  A flip-flop's
  function is its clock train's (check.verify.sequential).
- timing_sense: from the output edges the timing transients showed on each input edge
  (check.verify.timing rows, column `seen`): positive_unate where the output always followed the input,
  negative_unate where it always opposed it, non_unate where it did both; a three-state group's from the
  DC table: the related pin's edge that takes the output out of Z (enable) or into it (disable).
- timing_type: combinational where the DC table shows the related pin moving the output between 0 and 1;
  three_state_enable or _disable as the DC table shows the group's edge doing; a disable group's
  transition tables 0 by the convention of check.verify.timing.
- max_capacitance and max_transition: inside the range of the tables they are read from (an output's
  max_capacitance plus its own pin capacitance within its delay tables' load index, its max_transition
  within their transition values, an input's max_transition within the slew index of every table it is
  the related pin of); and an output's max_transition against ngspice: the worst transition of every
  group and state driving the pin at its max_capacitance with each related input at its last slew index,
  within LIMIT_PCT.

Each row: entry, pin, what, the file's value, ngspice's, and `figure`: the share of the entry's checks
that disagree in % (a limit's distance outside its range in %, or its error against ngspice).
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from ...model import function as fn
from ...report import bounds, gaps
from . import timing
from .bench import Bench, Point, VerifyError, held, node

PROBE_R = 1e6
HIGH_PCT, LOW_PCT, MID_PCT = 90.0, 10.0, 5.0
LIMIT_PCT = 5.0
ENTRIES = ("function", "three_state", "timing_sense", "timing_type", "max_capacitance", "max_transition",
           "max_transition_ngspice")


def dc_table(bench: Bench, stats: dict) -> dict[str, dict[int, int | None]]:
    """output -> {state key: 0, 1, fn.Z or None (no level)} from one DC point per input state."""
    model, c = bench.model, bench.cond
    states = list(fn.states(bench.inputs))
    pts = [Point(f"{model.name} DC {s}", {p: held(c.vdd[p] * s[p]) for p in bench.inputs},
                 holds={o: (PROBE_R, c.vdd[o] / 2) for o in bench.tristate}, analysis="op") for s in states]
    res = bench.run(pts, "dc")
    stats["sessions"] += 1
    stats["seconds"] += res.seconds
    out = {}
    for o in bench.outputs:
        vdd = c.vdd[o]
        table = {}
        for s, plot in zip(states, res.plots):
            v = float(plot[f"v({node(o)})"][0])
            table[fn.state_key(s, bench.inputs)] = (1 if v > vdd * HIGH_PCT / 100 else 0 if v < vdd * LOW_PCT / 100
                                                    else fn.Z if o in bench.tristate and abs(v - vdd / 2) < vdd * MID_PCT / 100
                                                    else None)
        out[o] = table
    return out


def _name(v) -> str:
    return {0: "0", 1: "1", fn.Z: "Z", None: "no level"}[v]


def function_rows(bench: Bench, dc: dict) -> list[dict]:
    """Per output, the function (and three_state) of the file against the DC table, state by state."""
    model, rows = bench.model, []
    for o in bench.outputs:
        pin = model.pins[o]
        bad_f, bad_z, n = [], [], 0
        for s in fn.states(bench.inputs):
            k = fn.state_key(s, bench.inputs)
            z = bool(pin.three_state) and bool(fn.eval_function(pin.three_state, s))
            file_v = fn.Z if z else fn.eval_function(pin.function, s)
            got = dc[o][k]
            n += 1
            if (got == fn.Z) != z or got is None:
                bad_z.append(f"{s}: file {_name(file_v)}, ngspice {_name(got)}")
            elif got != file_v:
                bad_f.append(f"{s}: file {_name(file_v)}, ngspice {_name(got)}")
        rows.append(_row(model.name, "function", o, "", pin.function, len(bad_f), n, "; ".join(bad_f[:3])))
        if pin.three_state or any(v == fn.Z for v in dc[o].values()):
            rows.append(_row(model.name, "three_state", o, "", pin.three_state or "(none)", len(bad_z), n,
                             "; ".join(bad_z[:3])))
    return rows


def _row(cell, entry, pin, related, file_value, bad, n, detail, spice="") -> dict:
    return {"cell": cell, "entry": entry, "pin": pin, "related_pin": related, "file": str(file_value),
            "spice": spice if spice != "" else ("agrees" if bad == 0 else f"{bad} of {n} disagree"),
            "figure": 100.0 * bad / n if n else np.inf, "detail": detail if n else "nothing measured"}


def measured_mode(bench: Bench, dc: dict, out: str, rp: str, rising: bool) -> set[str]:
    """What `rp`'s edge does to `out` under the side states of the DC table: combinational, enable, disable."""
    others = [p for p in bench.inputs if p != rp]
    found = set()
    for side in fn.states(others):
        a = dc[out][fn.state_key({**side, rp: int(not rising)}, bench.inputs)]
        b = dc[out][fn.state_key({**side, rp: int(rising)}, bench.inputs)]
        if a in (0, 1) and b in (0, 1) and a != b:
            found.add("combinational")
        elif a == fn.Z and b in (0, 1):
            found.add("three_state_enable")
        elif a in (0, 1) and b == fn.Z:
            found.add("three_state_disable")
    return found


def group_rows(bench: Bench, dc: dict | None, timing_rows: pd.DataFrame) -> list[dict]:
    """timing_sense and timing_type of every timing group against the DC table and the transients."""
    model, rows = bench.model, []
    tr = timing_rows
    for o in bench.outputs:
        for tg in model.pins[o].timing:
            what = f"{tg.related_pin}->{o} {tg.timing_type}{f' when {tg.when}' if tg.when else ''}"
            if tg.timing_type in timing.COMBINATIONAL:
                mine = tr[(tr.pin == o) & (tr.related_pin == tg.related_pin) & (tr.timing_type == tg.timing_type)
                          & (tr.timing_sense == (tg.timing_sense or "")) & (tr["when"] == (tg.when or ""))]
                pairs = {(ie == "rise", e == "rise") for ie, seen in zip(mine.input_edge, mine.seen)
                         for e in str(seen).split(",") if e in ("rise", "fall")}
                follows = {a == b for a, b in pairs}
                sense = ("" if not pairs else "positive_unate" if follows == {True} else
                         "negative_unate" if follows == {False} else "non_unate")
                rows.append(_row(model.name, "timing_sense", o, tg.related_pin, tg.timing_sense,
                                 int(sense != tg.timing_sense), 1 if pairs else 0,
                                 f"{what}: output edges seen {sorted(pairs)} (input rising, output rising)",
                                 spice=sense or "no edge"))
                both = {ie for ie, seen in zip(mine.input_edge, mine.seen) if str(seen) not in ("", "nan")}
                if dc is not None:
                    modes = measured_mode(bench, dc, o, tg.related_pin, True) | measured_mode(bench, dc, o, tg.related_pin, False)
                    ok = "combinational" in modes and both == {"rise", "fall"}
                    rows.append(_row(model.name, "timing_type", o, tg.related_pin, tg.timing_type, int(not ok), 1,
                                     f"{what}: DC table {sorted(modes)}, output moved on input {sorted(both)}",
                                     spice=",".join(sorted(modes)) or "none"))
            elif tg.timing_type in timing.EDGE_TYPES and not model.sequential:
                modes = set() if dc is None else (measured_mode(bench, dc, o, tg.related_pin, True)
                                                  | measured_mode(bench, dc, o, tg.related_pin, False))
                rows.append(_row(model.name, "timing_type", o, tg.related_pin, tg.timing_type, 1, 1,
                                 f"{what}: a cell with no ff group: DC table {sorted(modes)}",
                                 spice=",".join(sorted(modes)) or "none"))
            elif tg.timing_type in timing.THREE_STATE:
                if dc is None:
                    raise VerifyError(f"{model.name} {what}: a three-state group needs the DC table")
                rising = tg.timing_sense == "positive_unate"
                modes = measured_mode(bench, dc, o, tg.related_pin, rising)
                rows.append(_row(model.name, "timing_type", o, tg.related_pin, tg.timing_type,
                                 int(tg.timing_type not in modes), 1,
                                 f"{what}: {tg.related_pin} {'rising' if rising else 'falling'} measured as {sorted(modes)}",
                                 spice=",".join(sorted(modes)) or "none"))
                other = measured_mode(bench, dc, o, tg.related_pin, not rising)
                rows.append(_row(model.name, "timing_sense", o, tg.related_pin, tg.timing_sense,
                                 int(tg.timing_type in other and tg.timing_type not in modes), 1,
                                 f"{what}: {tg.related_pin} rising {sorted(modes if rising else other)}, "
                                 f"falling {sorted(other if rising else modes)}"))
                if tg.timing_type == "three_state_disable":
                    nz = [n for n in ("rise_transition", "fall_transition") if n in tg.tables
                          and np.any(np.asarray(tg.tables[n].values, float) != 0)]
                    rows.append(_row(model.name, "timing_type", o, tg.related_pin, "disable transitions 0", len(nz), 1,
                                     f"{what}: non-zero {nz}" if nz else f"{what}: transitions 0"))
    return rows


def range_rows(bench: Bench) -> list[dict]:
    """max_capacitance and max_transition inside the range of the tables they are read from."""
    model, rows = bench.model, []
    for name, pin in model.pins.items():
        if pin.direction == "input" and pin.max_transition is not None:
            idx = [x for o, tg in model.timing_groups() if tg.related_pin == name
                   for t in tg.tables.values() for x in (t.index_1 or [])]
            idx += [x for o, tg in model.timing_groups(name) if tg.timing_type in ("setup_rising", "hold_rising")
                    for t in tg.tables.values() for x in (t.index_2 or [])]
            rows.append(range_row(model.name, name, "max_transition", pin.max_transition, idx, "slew index"))
        if pin.direction != "input":
            groups = [tg for tg in pin.timing if tg.timing_type != "three_state_disable"]
            own = pin.edge_capacitances() or (0.0, 0.0)
            if pin.max_capacitance is not None:
                loads = [x for tg in groups for n, t in tg.tables.items() if n.startswith("cell_") for x in (t.index_2 or [])]
                rows.append(range_row(model.name, name, "max_capacitance", pin.max_capacitance + max(own), loads,
                                   "load index (with the pin's own capacitance)"))
            if pin.max_transition is not None:
                vals = [x for tg in groups for n, t in tg.tables.items() if n.endswith("_transition")
                        for x in np.ravel(t.values)]
                rows.append(range_row(model.name, name, "max_transition", pin.max_transition, vals, "transition values"))
    return rows


# the writer prints 6 significant digits (liberty.write): a limit read off a table's own end value lands
# within this much of it, and is at the end
WRITTEN_REL = 1e-5


def range_row(cell, pin, attr, value, axis, what) -> dict:
    if not axis:
        return _row(cell, attr, pin, "", value, 1, 1, f"no table gives the {what} it lies in")
    lo, hi = min(axis), max(axis)
    past = max(lo - value if value < lo * (1 - WRITTEN_REL) else 0.0,
               value - hi if value > hi * (1 + WRITTEN_REL) else 0.0)
    out = past / (hi - lo if hi > lo else abs(hi) or 1.0) * 100.0
    r = _row(cell, attr, pin, "", f"{value:.6g}", 0, 1, f"{what} {lo:.6g}..{hi:.6g}", spice="in range" if out == 0 else "outside")
    r["figure"] = out
    r["what"] = "range"
    return r


def limit_runs(bench: Bench) -> tuple[list, dict]:
    """Runs of every combinational or enable group of each output with a max_capacitance and max_transition:
    the related pin at its tables' last slew, the load at max_capacitance."""
    model = bench.model
    runs, of = {}, {}
    for o in bench.outputs:
        pin = model.pins[o]
        if pin.max_capacitance is None or pin.max_transition is None:
            continue
        for tg in pin.timing:
            if tg.timing_type not in timing.COMBINATIONAL + ("three_state_enable",):
                continue
            for side, rising, driven in timing.group_states(model, o, tg):
                edge = timing.table_edge(tg, driven, None, rising)
                t0 = tg.tables.get(timing.TABLE[(edge, "transition")])
                if t0 is None:
                    continue
                slew = float(t0.index_1[-1])
                load = pin.max_capacitance + timing.own_capacitance(model, o, edge)
                mode = tg.timing_type.split("_")[-1] if tg.timing_type != "combinational" else "data"
                r = timing.Run(tg.related_pin, o, side, rising, slew, pin.max_capacitance, mode, driven,
                               claim=timing.claim(tg, edge, slew, load))
                runs.setdefault(r.key, r)
                of.setdefault(o, []).append(r.key)
    return list(runs.values()), of


def limit_rows(bench: Bench, stats: dict) -> list[dict]:
    """Each output's max_transition against the worst transition ngspice gives at its max_capacitance."""
    runs, of = limit_runs(bench)
    if not runs:
        return []
    res = timing.run_all(bench, runs, "limits", stats)
    rows = []
    for o, keys in of.items():
        fails = [res[k]["failure"] for k in keys if "failure" in res[k]]
        trs = [res[k]["transition"] for k in keys if "failure" not in res[k]]
        file_v = bench.model.pins[o].max_transition
        spice = max(trs) if trs and not fails else np.nan
        err = abs(file_v - spice) / spice * 100 if np.isfinite(spice) else np.inf
        r = _row(bench.model.name, "max_transition_ngspice", o, "", f"{file_v:.6g}", 0, 1,
                 fails[0] if fails else f"worst of {len(trs)} runs at max_capacitance "
                 f"{bench.model.pins[o].max_capacitance * 1e15:.4g} fF, last slew", spice=f"{spice:.6g}")
        r["figure"], r["what"] = err, "ngspice"
        rows.append(r)
    return rows


def check(bench: Bench, timing_rows: pd.DataFrame, stats: dict | None = None) -> pd.DataFrame:
    """Every entry row of the cell (module docstring)."""
    stats = stats if stats is not None else {"sessions": 0, "seconds": 0.0}
    dc = None if bench.model.sequential else dc_table(bench, stats)
    rows = function_rows(bench, dc) if dc is not None else []
    rows += group_rows(bench, dc, timing_rows)
    rows += range_rows(bench)
    rows += limit_rows(bench, stats)
    df = pd.DataFrame(rows)
    if "what" not in df:
        df["what"] = ""
    df["what"] = df["what"].fillna("")
    return df


def gate_of(row) -> str:
    """The model's gate of an entry row (report.gaps.GATE_FORMS): entries/<entry>/<pin>[/<related pin>]."""
    related = row["related_pin"] if isinstance(row["related_pin"], str) and row["related_pin"] else ""
    return f"entries/{row['entry']}/{row['pin']}" + (f"/{related}" if related else "")


def bound_of(entry: str):
    """An entry's bound: LIMIT_PCT for max_transition against ngspice, none disagreeing for the rest."""
    return bounds.ENTRIES_NGSPICE if entry == "max_transition_ngspice" else bounds.ENTRIES


def verdicts(rows: pd.DataFrame, corner: str, kind: str, left=None, margin: float | None = None) -> list:
    """Every entry gate of the models among the rows, the worst row of each gate (report.bounds.judge_model:
    a miss FAILs unless the model is left out); no row at all is an error, never a pass."""
    if rows.empty:
        raise bounds.GateError(f"entries {corner} {kind}: no entry row to judge")
    r = rows.assign(gate=[gate_of(x) for x in rows.to_dict("records")],
                    rank=pd.to_numeric(rows["figure"]).fillna(float("inf")))
    out = []
    for (cell, gate), g in r.groupby(["cell", "gate"], sort=False):
        w = g.loc[g["rank"].idxmax()]
        model = gaps.model_id(cell.split("__")[0], corner, kind, cell)
        out.append(bounds.judge_model(model, gate, f"{gate.replace('entries/', 'entries/' + corner + '/' + cell + '/' + kind + '/', 1)}",
                                      f"entry {cell.split('__')[-1]} {kind} {gate.split('/', 1)[1]}: file {w['file']}, "
                                      f"ngspice {w['spice']}", float(w["figure"]), bound_of(w["entry"]),
                                      detail=str(w["detail"]), left=left, margin=margin))
    return out
