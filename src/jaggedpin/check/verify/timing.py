"""Timing groups against direct transients: cell_rise, cell_fall, rise_transition, fall_transition of
combinational, three_state_enable and three_state_disable groups, each `when` group under its own side
state and each default group against every state that sensitises it (it must hold the slowest).

Every transient: the related pin ramps linearly (its 0-100% time from the point's transition and the
file's slew thresholds and derate), the other inputs held at a side state, a capacitor on the output of
the point's load less the output pin's own capacitance of that edge where the file gives it one (a
timer adds a driver's own pin capacitance to the load it looks the driver's tables up at).  The output
edge is the one the waveform makes, never assumed: a timing_sense the file gets wrong shows as an edge
the file has no value for.

The two three-state measurements (the convention of arcs/three_state.py, measured here in this
stage's own way):
- enable: the output held before the edge at the rail it leaves through HOLD_R; the delay from the
  related pin's input threshold to the output's threshold, the transition between its slew thresholds,
  as for a combinational arc; cell_rise where it reaches 1 (Z->1), cell_fall where 0.
- disable: the output held through DISABLE_R at HOLD_PCT of the supply inside its driven rail, so the
  driver carries a DC current; the delay from the related pin's input threshold to when the current
  into the output pin has fallen to DISABLE_FRACTION of its value at t = 0 for good; cell_rise where the
  output was low (0->Z), cell_fall where high.  Its transitions are 0 by that convention (entries).

Each transient's window and step come from the file's own values at the point (what it claims the
edge is): stop past the output's far slew level, the step at most EDGE_DIVISIONS of the claimed edge;
a point whose output does not cross in its window runs again in a window WIDEN times longer, one
whose edge holds fewer than MIN_STEPS steps between its slew levels again with a step from the edge
measured; ATTEMPTS runs at most.  A session ngspice stops runs each of its points alone.
"""
from __future__ import annotations

import json
from dataclasses import dataclass

import numpy as np
import pandas as pd

from ...model import Cell
from ...model import function as fn
from ...model.lookup import interpolate
from . import points as pts
from . import wave
from .bench import Bench, Point, VerifyError, held, node, ramp_pwl, sense, simulate

T0 = 30e-12           # s: the input edge starts here; the circuit sits at its DC point before
EDGE_DIVISIONS = 100  # the maximum step: the claimed 0-100% output edge over this (measured: module docstring)
MIN_STEPS = 8         # steps an output edge must hold between its slew levels, else it runs again finer
WIDEN = 4             # a window with no crossing runs again this many times longer
ATTEMPTS = 3
HOLD_R = 1e7          # ohms: holds a Z output at the rail it leaves before an enable edge
DISABLE_R = 1.0       # ohms: holds a driven output while its driver turns off
HOLD_PCT = 10.0       # % of the supply: the held output's distance inside its driven rail
DISABLE_FRACTION = 0.1
TABLE = {(True, "delay"): "cell_rise", (False, "delay"): "cell_fall",
         (True, "transition"): "rise_transition", (False, "transition"): "fall_transition"}
COMBINATIONAL = ("combinational",)
THREE_STATE = ("three_state_enable", "three_state_disable")
# an edge type on a cell with no ff group, run as a timing tool reads it: the output changes on the
# related pin's named edge only, so an output that moves on its other edge is a row with its failure
EDGE_TYPES = {"rising_edge": True, "falling_edge": False}
SUPPORTED = COMBINATIONAL + THREE_STATE + tuple(EDGE_TYPES)


@dataclass
class Run:
    """One transient: a related pin's edge under a side state at (slew, load); mode data, enable or
    disable; driven: a three-state point's driven level (that it reaches or leaves)."""
    related_pin: str
    pin: str
    side: dict
    rising: bool
    slew: float
    load: float
    mode: str = "data"
    driven: int | None = None
    tstop: float = 0.0
    tmax: float = 0.0
    claim: tuple = (0.0, 0.0)     # the file's (delay, transition) here: the window's estimate

    @property
    def key(self) -> tuple:
        return (self.related_pin, self.pin, json.dumps(self.side, sort_keys=True), self.rising, self.slew,
                self.load, self.mode)

    def label(self, cell: str) -> str:
        side = ",".join(f"{p}={v}" for p, v in self.side.items())
        return (f"{cell} {self.mode} {self.related_pin}->{self.pin} [{side}] input "
                f"{'rise' if self.rising else 'fall'} slew {self.slew:.4g} s load {self.load:.4g} F")


def sensitising(model: Cell, out: str, rp: str) -> list[tuple[dict, str]]:
    """(side state, sense) where the file's function of `out` moves with `rp` while the output drives."""
    pin, others = model.pins[out], [p for p in model.inputs if p != rp]
    found = []
    for side in fn.states(others):
        lo, hi = ({**side, rp: 0}, {**side, rp: 1})
        if pin.three_state and (fn.eval_function(pin.three_state, lo) or fn.eval_function(pin.three_state, hi)):
            continue
        a, b = fn.eval_function(pin.function, lo), fn.eval_function(pin.function, hi)
        if a != b:
            found.append((side, "positive_unate" if b > a else "negative_unate"))
    return found


def state_changes(model: Cell, out: str, rp: str, mode: str, rising: bool) -> list[tuple[dict, int]]:
    """(side state, driven level) where `rp`'s edge takes `out` from Z to driven (enable) or back (disable),
    by the file's function and three_state."""
    pin, others = model.pins[out], [p for p in model.inputs if p != rp]
    found = []
    for side in fn.states(others):
        before, after = {**side, rp: int(not rising)}, {**side, rp: int(rising)}
        z0, z1 = fn.eval_function(pin.three_state, before), fn.eval_function(pin.three_state, after)
        if mode == "enable" and z0 and not z1:
            found.append((side, fn.eval_function(pin.function, after)))
        elif mode == "disable" and not z0 and z1:
            found.append((side, fn.eval_function(pin.function, before)))
    return found


def claimed_edge(sense: str, rising: bool) -> bool:
    return rising if sense == "positive_unate" else not rising


def group_states(model: Cell, out: str, tg) -> list[tuple[dict, bool, int | None]]:
    """(side state, input rising, driven) the group is run under: a combinational group's states of
    its timing_sense (none of it: every sensitising state, so the file's edge is seen to be wrong), a
    three-state group's states where its edge (by its timing_sense) enables or disables (none: every
    state where the pin changes Z-ness, run on that edge); a `when` group's own state only."""
    out_states = []
    if tg.timing_type in EDGE_TYPES:
        out_states = [(s, r, None) for s, _ in sensitising(model, out, tg.related_pin) for r in (True, False)]
    elif tg.timing_type in COMBINATIONAL:
        found = sensitising(model, out, tg.related_pin)
        if tg.timing_sense in ("positive_unate", "negative_unate"):
            found = [f for f in found if f[1] == tg.timing_sense] or found
        out_states = [(s, r, None) for s, _ in found for r in (True, False)]
    else:
        mode = tg.timing_type.split("_")[-1]
        if tg.timing_sense not in ("positive_unate", "negative_unate"):
            raise VerifyError(f"{model.name} {tg.related_pin}->{out} {tg.timing_type}: timing_sense "
                              f"{tg.timing_sense!r} names no edge")
        rising = tg.timing_sense == "positive_unate"
        found = state_changes(model, out, tg.related_pin, mode, rising)
        if not found:    # the edge does not do what the group says: run the other mode's states on it
            other = "disable" if mode == "enable" else "enable"
            found = state_changes(model, out, tg.related_pin, other, rising)
        out_states = [(s, rising, d) for s, d in found]
    if tg.when:
        out_states = [x for x in out_states if fn.eval_function(tg.when, x[0])]
    return out_states


def table_edge(tg, driven: int | None, out_rising: bool | None, rising: bool) -> bool:
    """The output edge of the table a run's value belongs to: combinational, its output's (the claimed
    one when no edge was seen); enable, the level reached; disable, the level left (cell_rise 0->Z)."""
    if tg.timing_type == "three_state_enable":
        return bool(driven)
    if tg.timing_type == "three_state_disable":
        return not driven
    return out_rising if out_rising is not None else claimed_edge(tg.timing_sense or "positive_unate", rising)


def own_capacitance(model: Cell, out: str, out_rising: bool) -> float:
    caps = model.pins[out].edge_capacitances()
    return 0.0 if caps is None else caps[0 if out_rising else 1]


def claim(tg, out_rising: bool, slew: float, load: float) -> tuple[float, float]:
    """The file's delay and transition of an edge at a point (largest over its tables where it has no
    table of that edge), used only to size the window."""
    d = tg.tables.get(TABLE[(out_rising, "delay")])
    tr = tg.tables.get(TABLE[(out_rising, "transition")])
    ds = [t for t in (d,) if t is not None] or [t for n, t in tg.tables.items() if n.startswith("cell_")]
    trs = [t for t in (tr,) if t is not None] or [t for n, t in tg.tables.items() if n.endswith("_transition")]

    def look(t):
        if not t.index_1:
            return float(np.ravel(t.values)[0])
        if not t.index_2:
            return float(np.interp(slew, t.index_1, np.ravel(t.values)))
        return interpolate(t.index_1, t.index_2, t.values, slew, load)
    return (max([look(t) for t in ds], default=0.0), max([look(t) for t in trs], default=0.0))


def plan(bench: Bench, slew_pick=None, load_pick=None, on_grid: bool = False):
    """Every run of every timing group of the cell (deduplicated), and per group what it asks for."""
    model = bench.model
    runs: dict[tuple, Run] = {}
    asks = []
    for out in bench.outputs:
        for tg in model.pins[out].timing:
            if tg.timing_type not in SUPPORTED:
                raise VerifyError(f"{model.name} {tg.related_pin}->{out}: timing_type {tg.timing_type} is not "
                                  "verified by this stage")
            states = group_states(model, out, tg)
            if not states:
                raise VerifyError(f"{model.name} {tg.related_pin}->{out} {tg.timing_type}"
                                  f"{f' when {tg.when}' if tg.when else ''}: no side state of the file's function "
                                  "sensitises it")
            for side, rising, driven in states:
                edge = table_edge(tg, driven, None, rising)
                t0 = tg.tables.get(TABLE[(edge, "delay")]) or next(t for n, t in tg.tables.items() if n.startswith("cell_"))
                where = pts.ongrid(t0) if on_grid else pts.offgrid(t0, slew_pick, load_pick)
                for i, j, slew, load in where:
                    mode = tg.timing_type.split("_")[-1] if tg.timing_type in THREE_STATE else "data"
                    ext = load - own_capacitance(model, out, edge)
                    if ext < 0:
                        raise VerifyError(f"{model.name} {tg.related_pin}->{out}: index {load * 1e15:.4g} fF is below "
                                          f"the output's own capacitance")
                    r = Run(tg.related_pin, out, side, rising, slew, ext, mode, driven, claim=claim(tg, edge, slew, load))
                    runs.setdefault(r.key, r)
                    asks.append({"group": tg, "pin": out, "run": r.key, "slew": slew, "load": load, "i": i, "j": j,
                                 "rising": rising, "driven": driven})
    return list(runs.values()), asks


def window(bench: Bench, r: Run) -> None:
    """tstop and tmax of a first run, from the file's claim (module docstring)."""
    c = bench.cond
    full = c.ramp(r.related_pin, r.slew, r.rising)
    d, tr = r.claim
    lo, hi = c.slew_levels(r.pin, True)
    edge = max(tr * c.header.slew_derate_from_library * c.vdd[r.pin] / (hi - lo), 1e-12)
    if r.mode == "disable":
        r.tstop = T0 + full + 4 * max(d, 0.0) + 200e-12
        r.tmax = max(min(full, max(d, 10e-12)) / EDGE_DIVISIONS, 0.05e-12)
    else:
        r.tstop = T0 + full + 3 * (max(d, 0.0) + edge) + 50e-12
        r.tmax = max(edge / EDGE_DIVISIONS, 0.05e-12)


def stimulus(bench: Bench, r: Run) -> Point:
    c = bench.cond
    full = c.ramp(r.related_pin, r.slew, r.rising)
    v = c.vdd
    pwl = {p: held(v[p] * r.side[p]) for p in r.side}
    pwl[r.related_pin] = ramp_pwl(0.0 if r.rising else v[r.related_pin], v[r.related_pin] if r.rising else 0.0,
                                  T0, full)
    for p in bench.inputs:
        if p not in pwl:
            raise VerifyError(f"{r.label(bench.model.name)}: input {p} has no level")
    holds, stop = {}, []
    if r.mode == "enable":
        holds[r.pin] = (HOLD_R, 0.0 if r.driven else v[r.pin])
    elif r.mode == "disable":
        holds[r.pin] = (DISABLE_R, v[r.pin] * (1 - HOLD_PCT / 100) if r.driven else v[r.pin] * HOLD_PCT / 100)
    if r.mode != "disable":
        # halt past the far slew level of the edge expected (where the file's function expects none,
        # the run goes to its stop time)
        exp = expected_edge(bench.model, r)
        if exp is not None:
            lo, hi = c.slew_levels(r.pin, exp)
            stop = [("time", "gt", T0 + full), (f"v({node(r.pin)})", "gt" if exp else "lt",
                                                  (hi + 0.5 * (v[r.pin] - hi)) if exp else 0.5 * lo)]
    return Point(r.label(bench.model.name), pwl, {o: (r.load if o == r.pin else 0.0) for o in bench.outputs},
                 holds, "tran", r.tstop, r.tmax, stop)


def expected_edge(model: Cell, r: Run) -> bool | None:
    """The output edge the file's function gives a run (its stop condition only): None where it gives none."""
    if r.mode == "enable":
        return bool(r.driven)
    pin = model.pins[r.pin]
    before, after = {**r.side, r.related_pin: int(not r.rising)}, {**r.side, r.related_pin: int(r.rising)}
    a, b = fn.eval_function(pin.function, before), fn.eval_function(pin.function, after)
    return None if a == b else bool(b > a)


def measure(bench: Bench, r: Run, plot) -> dict:
    """delay, transition and the output edge seen (out_rising), or for a disable run the driver-off delay."""
    c = bench.cond
    t = plot["time"]
    vin = plot[f"v({node(r.related_pin)})"]
    t_in = wave.last_crossing(t, vin, c.in_level(r.related_pin, r.rising), r.rising, 0.0)
    if r.mode == "disable":
        i = plot[f"i({sense(r.pin)})"]
        if abs(float(i[0])) < 1e-9:
            raise wave.WaveError(f"no DC current into the held output before the edge ({float(i[0]):.3g} A)")
        return {"delay": wave.fall_time(t, i, DISABLE_FRACTION, T0) - t_in, "transition": np.nan,
                "out_rising": None, "steps": np.inf}
    vout = plot[f"v({node(r.pin)})"]
    vdd = c.vdd[r.pin]
    v0, v1 = float(vout[0]), float(vout[-1])
    if abs(v1 - v0) < 0.5 * vdd:
        raise wave.WaveError(f"the output moves from {v0:.3g} V to {v1:.3g} V by {t[-1]:.4g} s: no edge")
    out_rising = v1 > v0
    lo, hi = c.slew_levels(r.pin, out_rising)
    d = wave.last_crossing(t, vout, c.out_level(r.pin, out_rising), out_rising, T0) - t_in
    ta = wave.last_crossing(t, vout, lo if out_rising else hi, out_rising, T0)
    tb = wave.last_crossing(t, vout, hi if out_rising else lo, out_rising, T0)
    return {"delay": d, "transition": (tb - ta) / c.header.slew_derate_from_library, "out_rising": out_rising,
            "steps": wave.steps_across(t, ta, tb), "edge": (tb - ta) * vdd / (hi - lo)}


def judge_plot(plot, measured, item, divisions: float, min_steps: float, widen):
    """One run's outcome: (its measurement, None), or (None, why it runs again) with the run changed for
    that: a plot ngspice did not give (an exception), its step halved; no crossing (wave.WaveError),
    widen(); fewer than min_steps steps across its edge, its step the measured edge over divisions."""
    if isinstance(plot, Exception):
        item.tmax *= 0.5
        return None, str(plot)
    try:
        m = measured(plot)
    except wave.WaveError as e:
        widen()
        return None, str(e)
    if m["steps"] < min_steps:
        why = f"{m['steps']:.1f} steps across an output edge (maximum step {item.tmax:.3g} s)"
        item.tmax = m["edge"] / divisions
        return None, why
    return m, None


def run_all(bench: Bench, runs: list[Run], name: str, stats: dict) -> dict[tuple, dict]:
    """Each run measured (module docstring: windows, reruns); a run that never measures keeps its
    failure (`failure`), never a value."""
    for r in runs:
        window(bench, r)
    results, todo = {}, list(runs)
    for attempt in range(ATTEMPTS):
        if not todo:
            break
        plots = simulate(bench, [stimulus(bench, r) for r in todo], name if attempt == 0 else f"{name}_again{attempt}",
                         stats)
        again = []
        for r, plot in zip(todo, plots):
            m, why = judge_plot(plot, lambda p, r=r: measure(bench, r, p), r, EDGE_DIVISIONS, MIN_STEPS,
                                lambda r=r: setattr(r, "tstop", T0 + (r.tstop - T0) * WIDEN))
            if m is not None:
                results[r.key] = m
            if why is not None:
                if attempt < ATTEMPTS - 1:
                    again.append(r)
                else:
                    results[r.key] = {"failure": f"{r.label(bench.model.name)}: {why}"}
        todo = again
    return results


def rows(bench: Bench, asks: list[dict], results: dict[tuple, dict]) -> pd.DataFrame:
    """One row per (group, table, input edge, point): the file's value, ngspice's (a default group's:
    the slowest of its states), the error in %.  An edge the file has no table for, a failed run, or a
    table ngspice gives no value for is a row with its reason and an infinite error."""
    out = []
    missing = [a for a in asks if a["run"] not in results]
    if missing:
        a = missing[0]
        tg = a["group"]
        raise VerifyError(f"{bench.model.name} {tg.related_pin}->{a['pin']} {tg.timing_type}: {len(missing)} asked "
                          f"point(s) left no result, first input {'rising' if a['rising'] else 'falling'} at "
                          f"{a['slew'] * 1e12:.1f} ps, {a['load'] * 1e15:.2f} fF")
    by_point: dict = {}
    for a in asks:
        by_point.setdefault((id(a["group"]), a["pin"], a["rising"], a["slew"], a["load"]), []).append(a)
    for (_, pin, rising, slew, load), group_asks in by_point.items():
        tg = group_asks[0]["group"]
        seen: dict = {}
        failures = []
        for a in group_asks:
            m = results[a["run"]]
            if "failure" in m:
                failures.append(m["failure"])
                continue
            edge = table_edge(tg, a["driven"], m["out_rising"], rising)
            seen.setdefault(edge, []).append(m)
        base = {"cell": bench.model.name, "pin": pin, "related_pin": tg.related_pin,
                "timing_sense": tg.timing_sense or "", "timing_type": tg.timing_type, "when": tg.when or "",
                "input_edge": "rise" if rising else "fall", "slew": slew, "load": load}
        if tg.timing_type in EDGE_TYPES and EDGE_TYPES[tg.timing_type] != rising:
            # the file says the output does not change on this edge: each edge ngspice shows is an error,
            # and a run that failed leaves its failure on each table the group has
            for name in ([n for n in tg.tables if n in TABLE.values()] if failures else []):
                out.append({**base, "table": name, "liberty": np.nan, "spice": np.nan, "err_pct": np.inf,
                            "failure": failures[0], "states": 0, "seen": ""})
            for edge in sorted(seen):
                for q in ("delay", "transition"):
                    out.append({**base, "table": TABLE[(edge, q)], "liberty": np.nan, "spice": np.nan, "err_pct": np.inf,
                                "failure": f"the output {'rises' if edge else 'falls'} on {tg.related_pin} "
                                           f"{'rising' if rising else 'falling'}, where a {tg.timing_type} group says "
                                           "it does not change", "states": len(seen[edge]), "seen": "rise" if edge else "fall"})
            continue
        if tg.timing_type in COMBINATIONAL and tg.timing_sense in ("positive_unate", "negative_unate"):
            edges = [claimed_edge(tg.timing_sense, rising)]
        elif tg.timing_type in COMBINATIONAL + tuple(EDGE_TYPES):   # non_unate, an edge type's acting edge:
            # the edges seen; none seen, every table's edge
            edges = sorted(seen) or [e for e in (True, False) if any(TABLE[(e, q)] in tg.tables
                                                                     for q in ("delay", "transition"))]
        else:
            edges = sorted(set(seen) | {table_edge(tg, a["driven"], None, rising) for a in group_asks})
        for edge in edges:
            for q in ("delay", "transition"):
                name = TABLE[(edge, q)]
                tab = tg.tables.get(name)
                if tg.timing_type == "three_state_disable" and q == "transition":
                    continue          # 0 by the convention: entries checks it
                failure = failures[0] if failures else ""
                lib_value, spice = np.nan, np.nan
                if tab is not None:
                    lib_value = (interpolate(tab.index_1, tab.index_2, tab.values, slew, load) if tab.index_2
                                 else float(np.ravel(tab.values)[0]))
                if failures:
                    pass
                elif edge not in seen:
                    other = sorted(seen)
                    failure = (f"ngspice: the output {'rises' if other and other[0] else 'falls'} on "
                               f"{tg.related_pin} {'rising' if rising else 'falling'}, where the file's "
                               f"{tg.timing_type} {tg.timing_sense} group says it {'rises' if edge else 'falls'}")
                elif tab is None:
                    failure = (f"the file has no {name} in the {tg.related_pin}->{pin} {tg.timing_type} group for "
                               f"the output {'rising' if edge else 'falling'} ngspice shows")
                else:
                    spice = max(m[q] for m in seen[edge])
                err = (lib_value - spice) / abs(spice) * 100 if np.isfinite(spice) and np.isfinite(lib_value) else np.inf
                out.append({**base, "table": name, "liberty": lib_value, "spice": spice, "err_pct": err,
                            "failure": failure, "states": len(seen.get(edge, [])),
                            "seen": ",".join("rise" if e else "fall" for e in sorted(seen, reverse=True))})
    return pd.DataFrame(out)


def check(bench: Bench, slew_pick=None, load_pick=None, on_grid: bool = False, name: str = "timing",
          stats: dict | None = None) -> pd.DataFrame:
    """The rows of every timing group of the bench's cell at one point set (off the grid or on it)."""
    stats = stats if stats is not None else {"sessions": 0, "seconds": 0.0}
    runs, asks = plan(bench, slew_pick, load_pick, on_grid)
    if not runs:
        return pd.DataFrame()
    results = run_all(bench, runs, name, stats)
    return rows(bench, asks, results)
