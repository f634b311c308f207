"""A flip-flop's groups against this stage's own transients: the clock-to-output edge groups
(rising_edge / falling_edge: cell_rise, cell_fall, rise_transition, fall_transition) and the setup_rising
/ hold_rising groups (rise_constraint, fall_constraint), in the rows the off-grid gate judges
(check.playback.offgrid_verdicts; ROW_COLUMNS, err_ps on the constraint rows).

Everything a run is comes from the Liberty file under test: the clock is the pin its ff group's
clocked_on names, the acting edge its timing_type's, the data levels from its next_state and the
output's function of IQ / IQ_N, every threshold, the slew derate, the supplies and the temperature from
its header (bench.Conditions), each window and step from its own claimed values at the point.

Edge groups (the characterisation's convention, arcs/clock_to_output.py, restated): the delay from the
clock's input-threshold crossing on its acting edge to the output's output-threshold crossing, the
transition between the output's slew thresholds over slew_derate_from_library, at (clock transition,
output load); cell_rise where the output rises.  Measured here on a clock train, one transient per
(group, slew, load): the clock starts at its inactive level, and with `lo`, `hi` the data states after
which the file's ff group leaves the output low and high,

    clock   A1 (stores lo)  D1: data -> hi  O1  A2 (output rises)  D2: data -> lo  O2  A3 (output falls)

each event a gap after the previous one's ramp ends (two after A3).  A2 is timed as cell_rise and
rise_transition, A3 as cell_fall and fall_transition, each at the point's clock transition (A1 only
stores: a storage loop has no defined DC point).  At O1 and O2, the clock's other edge, the data differ
from what the output holds: an output that crosses its threshold there moves on an edge the group says
does not act (a row with an infinite error and its reason).  A1, O1, O2 and the data move at the table's
smallest positive clock transition.  The load on the group's output is the point's, less the pin's own
capacitance where the file gives one (as a timer adds it); the other outputs carry none.  The gap and
the step come from the file's values at the point: the gap GAP_EDGES times its delay plus 0-100% output
edge, and GAP_CONSTRAINT times its setup and hold there, at least GAP_MIN; the step its shorter output
edge over EDGE_DIVISIONS, at most TRAIN_TMAX.  A train whose output is at no rail where it must be, or has not settled by the
other edge, runs again with its gap WIDEN times longer; one whose measured edge holds fewer than
MIN_STEPS steps, with a step from the edge measured; ATTEMPTS runs at most.

Setup and hold (arcs/constraint.py's convention, restated): a data edge `offset` from the clock's acting
(rising) edge, both taken at their input-threshold crossings, passes when the watched output (the first
output the ff group makes follow the data pin, loaded with LOAD_INDEX of its rising_edge group's loads)
crosses its output threshold toward the level the flop must capture (its first such crossing after the
measured clock edge starts) with a clock-to-output delay at most PUSH_OUT_PCT above the reference, and after that crossing reaches and stays within GLITCH of vdd of that
level to the window's end (WINDOW, or WINDOW_REFS of the file's clock-to-output delay there if longer).
The reference: the same run with the data edge at the passing end, SPAN beyond half the data edge and
half the clock edge from the clock's crossing, one per (group, data edge, clock transition) at the
table's largest data transition judged.  rise_constraint is the data pin's rising edge.  setup (offset
= clock - data): the data edge brings the captured level (1 for rise_constraint), the preload having
stored the other.  hold (offset = data - clock): the data pin holds the captured level from before the
clock edge (0 for rise_constraint) and returns to the other `offset` after it.  Larger offsets pass.
Each run: the clock's acting edge at the table's first transition stores the other level (the preload,
PRELOAD to settle: four times longer where the output has not settled by the measured edge), the clock
falls, (hold: the data goes to the captured level), the measured edge, the data edge.

The search (CONSTRAINT_POINTS off-grid values per axis: judged): the file's value L
run at L - TOLERANCE and L + TOLERANCE, then the bracket narrowed to RESOLUTION.  The reference runs,
those runs and the edge groups' trains share the first session; then each round is one session holding
every open point's next runs (Search.next_points).  Inside a bracket a round runs the two offsets
RESOLUTION/2 either side of an estimate, which close it where the estimate is that close: the secant of
log push-out through the two runs whose push-outs lie nearest PUSH_OUT_PCT (a secant step), else the
bracket's midpoint (a run that captured nothing has no push-out to take a log of); after two rounds that
did not halve the bracket, its midpoint alone.  Where L + TOLERANCE fails too, the search steps up from
it, 4 times further each round, toward the passing end; where L - TOLERANCE passes too, down toward the
failing end (by the secant, or with the slope of log push-out over offset that the table's other points
showed at +-TOLERANCE); a failing end that still passes is a failure.  A row holds ngspice's boundary B
(the final bracket's midpoint) and L - B in ps (err_ps).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np
import pandas as pd

from ...model import Cell
from ...model import function as fn
from ...model.lookup import interpolate
from . import points as pts
from . import wave
from .bench import Bench, Point, VerifyError, node, simulate
from .timing import claim, judge_plot, own_capacitance

T0 = 30e-12             # s: the first clock edge starts; the cell sits at its DC point before
EDGE_TYPES = {"rising_edge": True, "falling_edge": False}    # timing_type -> its acting clock edge rises
CONSTRAINT_TYPES = ("setup_rising", "hold_rising")
DELAY = {True: "cell_rise", False: "cell_fall"}
TRANSITION = {True: "rise_transition", False: "fall_transition"}
CONSTRAINT = {True: "rise_constraint", False: "fall_constraint"}
ROW_COLUMNS = ["cell", "pin", "related_pin", "timing_sense", "timing_type", "table", "input_edge", "slew", "load",
               "liberty", "spice", "err_pct", "failure"]
ATTEMPTS = 3            # runs of one train or constraint point at most (a longer window or finer step each)

# --- the clock train -------------------------------------------------------------------------------
GAP_MIN = 0.3e-9        # s between one event's ramp end and the next event's start, at least
GAP_EDGES = 1.5         # and this many times the file's delay + 0-100% output edge at the point (two gaps
#                         from an acting edge to the other one: the output settles before it is watched)
GAP_CONSTRAINT = 2.0    # and this many times the file's largest setup or hold of the clock at the point
# the maximum step: the file's shorter 0-100% output edge at the point over EDGE_DIVISIONS, at most
# TRAIN_TMAX (the cell's inner nodes switch as fast at any load).  Measured on dfxtp_1 rc (9 trains, clock
# 15-988 ps, load 0.8-100 fF): every delay and transition within 0.4% of a run at 1/400 of the edge (at
# 1/100 of the edge alone, the large loads' delays were 0.06% off, at 1/25 alone 0.44%)
EDGE_DIVISIONS = 25
TRAIN_TMAX = 5e-12
MIN_STEPS = 8           # steps a measured edge must hold between its slew levels, else again finer
LEVEL = 0.1             # a level within this part of vdd of a rail is that rail's logic level
SETTLE = 0.01           # an output timed on an edge has settled within this part of vdd by the next event
WIDEN = 4               # a train whose output had not settled runs again with its gap this many times

# --- setup and hold (arcs/constraint.py's figures: the writer's convention) --------------------------
PUSH_OUT_PCT = 10.0     # the shipped libraries' violation_delay_degrade_pct, the writer's criterion
GLITCH = 0.10
SPAN = 0.7e-9
WINDOW = 1.5e-9
WINDOW_REFS = 4
REFERENCE_WINDOW = 5e-9
PRELOAD = 1e-9
MARGIN = 0.5e-9         # s between the hold run's early data edge and the furthest offset's
LOAD_INDEX = 0
# s: the largest step.  Measured on dfxtp_1's rc netlist under this stage's deck (bench.OPTIONS, trtol at
# ngspice's default), three points of setup and hold, push-out against offset at steps of 1, 2, 5, 10, 20
# and 50 ps: the boundary at 5 ps lies within 0.3 ps of the one at 1 ps; at 10 ps within 1.3 ps; at 50 ps
# (the writer's TMAX, whose deck sets trtol 0.03) 3.4 ps and more off, on one point not even monotone
CONSTRAINT_TMAX = 5e-12
TOLERANCE = 5e-12       # s: the specification's +-5 ps
MIN_PUSH_PCT = 1.0      # push-outs below this are too small to estimate from (a far run's is noise)
RESOLUTION = 1e-12      # s: the final bracket
CONSTRAINT_POINTS = 3   # off-grid values per axis of a setup or hold table (judged)
ROUNDS = 16             # search rounds after the +-TOLERANCE runs, at most


# --- the file's flip-flop --------------------------------------------------------------------------

def clock_pin(model: Cell) -> str:
    """The one input its ff group's clocked_on names (an error for a cell with no ff group, or one with
    a clear or preset: not built by this stage yet)."""
    ff = model.ff
    if ff is None or model.sequential != "ff":
        raise VerifyError(f"{model.name}: no ff group ({model.sequential or 'not sequential'}): its sequential "
                          "groups are not verified by this stage")
    if ff.clear or ff.preset:
        raise VerifyError(f"{model.name}: an ff group with clear or preset is not verified by this stage yet")
    try:
        return fn.ff_clock(ff.clocked_on, model.pins)
    except fn.FunctionError as e:
        raise VerifyError(f"{model.name}: {e}") from None


def after_edge(model: Cell, output: str, data: dict) -> int:
    """The output's level after an acting clock edge with the data at `data` (next_state, then the
    output's function of IQ / IQ_N)."""
    func = model.pins[output].function
    if not func:
        raise VerifyError(f"{model.name} {output}: no function")
    return fn.after_edge(model.ff, func, data)


def acting_rising(model: Cell) -> bool:
    """Whether the ff group's clocked_on is the clock pin itself (acts on its rising edge) or its negation."""
    expr = model.ff.clocked_on.replace(" ", "")
    return not expr.startswith("!")


def data_pins(bench: Bench, clock: str) -> list[str]:
    return [p for p in bench.inputs if p != clock]


def watched_output(model: Cell, outputs: list[str], pin: str, others: dict) -> str:
    """The first output that stores the data pin as it is (the output the constraint criterion watches)."""
    for o in outputs:
        if after_edge(model, o, {**others, pin: 1}) == 1 and after_edge(model, o, {**others, pin: 0}) == 0:
            return o
    raise VerifyError(f"{model.name}: no output follows {pin} on the clock edge (outputs {outputs})")


def clock_load(model: Cell, clock: str, output: str) -> float:
    """LOAD_INDEX of the loads of the output's rising_edge group's delay table in the file."""
    for tg in model.pins[output].timing:
        if tg.related_pin == clock and tg.timing_type in EDGE_TYPES:
            tab = tg.tables.get("cell_rise") or tg.tables.get("cell_fall")
            if tab is not None and tab.index_2:
                return float(tab.index_2[LOAD_INDEX])
    raise VerifyError(f"{model.name}: no clock-to-output table of {output} gives the setup and hold load")


def edge_group(model: Cell, output: str, clock: str):
    for tg in model.pins[output].timing:
        if tg.related_pin == clock and tg.timing_type in EDGE_TYPES:
            return tg
    return None


def full_edge(bench: Bench, pin: str, transition: float, rising: bool) -> float:
    """The 0-100% time of an output edge whose Liberty transition is `transition` under the file's header."""
    lo, hi = bench.cond.slew_levels(pin, rising)
    return transition * bench.cond.header.slew_derate_from_library * bench.cond.vdd[pin] / (hi - lo)


def pwl_edges(v0: float, steps: list[tuple[float, float, float]], tail: float) -> list[tuple[float, float]]:
    """A PWL at v0 with linear edges (start, 0-100% time, level), held to `tail`."""
    out, level = [(0.0, v0)], v0
    for start, ramp, v in steps:
        out += [(start, level), (start + ramp, v)]
        level = v
    out.append((max(tail, out[-1][0]) + 1e-9, level))
    return out


def window_of(t, v, a: float, b: float):
    """The samples of [a, b] and the one either side (a crossing straddling an end is kept)."""
    t = np.asarray(t, float)
    i0 = max(int(np.searchsorted(t, a)) - 1, 0)
    i1 = min(int(np.searchsorted(t, b)) + 1, len(t))
    return t[i0:i1], np.asarray(v, float)[i0:i1]


# --- edge groups: the clock train -----------------------------------------------------------------

@dataclass
class Train:
    """One clock-train transient of an edge group at (slew, load): load is the table's, cap the capacitor
    (the load less the pin's own capacitance)."""
    group: int
    pin: str
    clock: str
    timing_type: str
    slew: float
    load: float
    cap: float
    lo: dict
    hi: dict
    data_slew: float
    gap: float
    tmax: float

    @property
    def acting(self) -> bool:
        return EDGE_TYPES[self.timing_type]

    def label(self, cell: str) -> str:
        return (f"{cell} {self.clock}->{self.pin} {self.timing_type} clock slew {self.slew:.4g} s "
                f"load {self.load:.4g} F")


@dataclass
class TrainTimes:
    acting: list[float]       # A1..A3 start
    other: list[float]        # O1, O2 start
    data: list[float]         # D1, D2 start
    ramps: list[float]        # 0-100% of A1..A3 (A1 at the data's transition: it only stores)
    back: float               # of an other edge (at the data's transition: it is only watched)
    data_ramp: float
    tstop: float


def train_times(bench: Bench, tr: Train) -> TrainTimes:
    c = bench.cond
    ramp = c.ramp(tr.clock, tr.slew, tr.acting)
    fast = c.ramp(tr.clock, tr.data_slew, tr.acting)
    back = c.ramp(tr.clock, tr.data_slew, not tr.acting)
    dpin = next(iter(tr.lo), tr.clock)
    dr = max(c.ramp(dpin, tr.data_slew, True), c.ramp(dpin, tr.data_slew, False))
    ramps = [fast, ramp, ramp]
    acting, other, data, t = [], [], [], T0
    for k in range(3):
        acting.append(t)
        if k == 2:
            t += ramps[k] + 2 * tr.gap
            break
        t += ramps[k] + tr.gap
        data.append(t)
        t += dr + tr.gap
        other.append(t)
        t += back + tr.gap
    return TrainTimes(acting, other, data, ramps, back, dr, t)


def train_point(bench: Bench, tr: Train) -> Point:
    c = bench.cond
    s = train_times(bench, tr)
    vc = c.vdd[tr.clock]
    on, off = (vc, 0.0) if tr.acting else (0.0, vc)
    clock = [(s.acting[0], s.ramps[0], on)]
    for k in range(2):
        clock += [(s.other[k], s.back, off), (s.acting[k + 1], s.ramps[k + 1], on)]
    pwl = {tr.clock: pwl_edges(off, clock, s.tstop)}
    for p in tr.lo:
        v = c.vdd[p]
        steps = [(t, s.data_ramp, v * st[p]) for t, st in zip(s.data, (tr.hi, tr.lo)) if tr.lo[p] != tr.hi[p]]
        pwl[p] = pwl_edges(v * tr.lo[p], steps, s.tstop)
    missing = [p for p in bench.inputs if p not in pwl]
    if missing:
        raise VerifyError(f"{tr.label(bench.model.name)}: input {missing[0]} has no level")
    loads = {o: (tr.cap if o == tr.pin else 0.0) for o in bench.outputs}
    return Point(tr.label(bench.model.name), pwl, loads, {}, "tran", s.tstop, tr.tmax)


def _level(v: float, vdd: float) -> int | None:
    return 1 if v >= (1 - LEVEL) * vdd else 0 if v <= LEVEL * vdd else None


def measure_train(bench: Bench, tr: Train, plot) -> dict:
    """On A2 and A3: whether the output left the level it held for the other one, and if so the delay
    and transition; on O1 and O2 whether it crossed its threshold.  An output off both rails where one is
    expected, or not settled by the next event, raises wave.WaveError (a longer gap)."""
    c = bench.cond
    s = train_times(bench, tr)
    t = np.asarray(plot["time"], float)
    clk = np.asarray(plot[f"v({node(tr.clock)})"], float)
    v = np.asarray(plot[f"v({node(tr.pin)})"], float)
    vdd = c.vdd[tr.pin]
    at = lambda x: float(np.interp(x, t, v))    # noqa: E731
    edge_name = "rising" if tr.acting else "falling"
    clock_in = wave.crossings(t, clk, c.in_level(tr.clock, tr.acting), tr.acting)
    if len(clock_in) != 3:
        raise VerifyError(f"{tr.label(bench.model.name)}: the clock crosses its input threshold {len(clock_in)} "
                          f"times on its {edge_name} edges, not 3")
    out, steps, edges = {}, [], []
    for n, rising in ((1, True), (2, False)):          # A2 takes the output up, A3 down
        key = "rise" if rising else "fall"
        start, end = s.acting[n], s.other[n] if n < len(s.other) else s.tstop
        was, now = _level(at(start), vdd), _level(at(end), vdd)
        if was is None:
            raise wave.WaveError(f"output at {at(start):.3f} V when clock {edge_name} edge {n + 1} starts "
                                 f"({start:.4g} s): at no rail")
        if was != (0 if rising else 1):
            out[f"why_{key}"] = (f"the output is already {'high' if was else 'low'} ({at(start):.3f} V) when clock "
                                 f"{edge_name} edge {n + 1} starts")
            continue
        if now is None or (now != was and abs(at(end) - vdd * now) > SETTLE * vdd):
            raise wave.WaveError(f"output at {at(end):.3f} V {end - start:.4g} s after clock {edge_name} edge "
                                 f"{n + 1}: not settled")
        if now == was:
            out[f"why_{key}"] = (f"the output stays {'high' if was else 'low'} ({at(end):.3f} V) {end - start:.3g} s "
                                 f"after clock {edge_name} edge {n + 1}")
            continue
        tw, vw = window_of(t, v, start, end)
        lo, hi = c.slew_levels(tr.pin, rising)
        t_out = wave.last_crossing(tw, vw, c.out_level(tr.pin, rising), rising, start)
        ta = wave.last_crossing(tw, vw, lo if rising else hi, rising, start)
        tb = wave.last_crossing(tw, vw, hi if rising else lo, rising, start)
        out[f"delay_{key}"] = t_out - float(clock_in[n])
        out[f"transition_{key}"] = (tb - ta) / c.header.slew_derate_from_library
        steps.append(wave.steps_across(t, ta, tb))
        edges.append((tb - ta) * vdd / (hi - lo))
    for k, t_other in enumerate(s.other):
        stop = s.acting[k + 1]
        for rising in (True, False):
            cr = wave.crossings(t, v, c.out_level(tr.pin, rising), rising)
            if np.any((cr >= t_other) & (cr < stop)):
                out[f"other_{'rise' if rising else 'fall'}"] = True
    out["steps"] = min(steps) if steps else np.inf
    out["edge"] = min(edges) if edges else np.nan
    return out


def train_plan(bench: Bench, slew_pick=None, load_pick=None, on_grid: bool = False):
    """Every edge group's trains, and per group what the rows need (its tables, the points' (slew, load))."""
    model = bench.model
    clock = clock_pin(model)
    dpins = data_pins(bench, clock)
    cons = [tab for pin in model.pins.values() for tg in pin.timing if tg.related_pin == clock
            and tg.timing_type in CONSTRAINT_TYPES for tab in tg.tables.values() if tab.index_1 and tab.index_2]
    trains, groups = [], []
    for out in bench.outputs:
        for tg in model.pins[out].timing:
            if tg.timing_type not in EDGE_TYPES:
                continue
            if tg.related_pin != clock:
                raise VerifyError(f"{model.name} {tg.related_pin}->{out} {tg.timing_type}: the ff group's clock is "
                                  f"{clock}")
            pair = fn.toggle_pair(lambda s: after_edge(model, out, s), dpins)
            if pair is None:
                raise VerifyError(f"{model.name} {out}: the ff group leaves it at one level after every clock edge")
            lo, hi = pair
            t0 = tg.tables.get("cell_rise") or tg.tables.get("cell_fall") or next(iter(tg.tables.values()), None)
            if t0 is None or not t0.index_2:
                raise VerifyError(f"{model.name} {clock}->{out} {tg.timing_type}: no two-variable table to take "
                                  "points from")
            where = pts.ongrid(t0) if on_grid else pts.offgrid(t0, slew_pick, load_pick)
            data_slew = min(x for x in t0.index_1 if x > 0)
            gi = len(groups)
            groups.append({"pin": out, "related_pin": clock, "timing_sense": tg.timing_sense or "",
                           "timing_type": tg.timing_type, "tables": tg.tables})
            for _, _, slew, load in where:
                d = max(claim(tg, e, slew, load)[0] for e in (True, False))
                full = [full_edge(bench, out, claim(tg, e, slew, load)[1], e) for e in (True, False)]
                held = max([interpolate(t.index_1, t.index_2, t.values, slew, data_slew) for t in cons], default=0.0)
                gap = max(GAP_MIN, GAP_EDGES * (d + max(full)), GAP_CONSTRAINT * held)
                cap = load - max(own_capacitance(model, out, e) for e in (True, False))
                if cap < 0:
                    raise VerifyError(f"{model.name} {clock}->{out}: load {load * 1e15:.4g} fF is below the "
                                      "output's own capacitance")
                tmax = max(min(min(full) / EDGE_DIVISIONS, TRAIN_TMAX), 0.05e-12)
                trains.append(Train(gi, out, clock, tg.timing_type, slew, load, cap, lo, hi, data_slew, gap, tmax))
    return trains, groups


def run_trains(bench: Bench, trains: list[Train], first: list[Point], stats: dict, name: str):
    """Each train measured (reruns: a longer gap where the output had not settled, a finer step where a
    measured edge holds fewer than MIN_STEPS); `first`: other points to run in the first session with
    them (their plots returned).  A train that never measures keeps its failure."""
    results, todo, extra = {}, list(range(len(trains))), []
    for attempt in range(ATTEMPTS):
        if not todo and attempt > 0:
            break
        batch = [train_point(bench, trains[k]) for k in todo]
        plots = simulate(bench, batch + (first if attempt == 0 else []), name if attempt == 0 else
                         f"{name}_again{attempt}", stats)
        if attempt == 0:
            extra = plots[len(batch):]
            plots = plots[:len(batch)]
        stats["edge_transients"] = stats.get("edge_transients", 0) + len(batch)
        again = []
        for k, plot in zip(todo, plots):
            tr = trains[k]
            m, why = judge_plot(plot, lambda p, tr=tr: measure_train(bench, tr, p), tr, EDGE_DIVISIONS, MIN_STEPS,
                                lambda tr=tr: setattr(tr, "gap", tr.gap * WIDEN))
            if m is not None:
                results[k] = m
            if why is not None:
                if attempt < ATTEMPTS - 1:
                    again.append(k)
                else:
                    results[k] = {"failure": f"{tr.label(bench.model.name)}: {why}"}
        todo = again
    return results, extra


def train_rows(cell: str, trains: list[Train], groups: list[dict], results: dict) -> list[dict]:
    """On the acting edge the file's value against ngspice's for each table it has (an output edge
    ngspice did not show there: an infinite error); on the other edge, an output that crossed its
    threshold is an infinite error on the tables of that output edge."""
    out = []
    edge, clock_edge = {True: "rise", False: "fall"}, {True: "rising", False: "falling"}
    for k, tr in enumerate(trains):
        g, r = groups[tr.group], results[k]
        acting = tr.acting
        failed = r.get("failure", "")
        base = {"cell": cell, "pin": g["pin"], "related_pin": g["related_pin"], "timing_sense": g["timing_sense"],
                "timing_type": g["timing_type"], "slew": tr.slew, "load": tr.load}
        for out_rising in (True, False):
            key = edge[out_rising]
            seen = f"delay_{key}" in r
            for q, names in (("delay", DELAY), ("transition", TRANSITION)):
                name = names[out_rising]
                tab = g["tables"].get(name)
                if tab is not None:
                    lib_value = interpolate(tab.index_1, tab.index_2, tab.values, tr.slew, tr.load)
                    spice, failure = np.nan, failed
                    if not failed and not seen:
                        failure = (f"ngspice: the output does not {key} on {g['related_pin']} {clock_edge[acting]}, "
                                   f"as {name} says: {r.get(f'why_{key}', 'no such edge')}")
                    elif not failed:
                        spice = float(r[f"{q}_{key}"])
                    err = (lib_value - spice) / abs(spice) * 100 if np.isfinite(spice) else np.inf
                    out.append({**base, "table": name, "input_edge": edge[acting], "liberty": lib_value,
                                "spice": spice, "err_pct": err, "failure": failure})
                if not failed and r.get(f"other_{key}"):
                    out.append({**base, "table": name, "input_edge": edge[not acting], "liberty": np.nan,
                                "spice": np.nan, "err_pct": np.inf,
                                "failure": f"the output {key}s on {g['related_pin']} {clock_edge[not acting]}, where "
                                           f"a {g['timing_type']} group says it does not change"})
    return out


# --- setup and hold ---------------------------------------------------------------------------------

@dataclass
class Held:
    """One constraint run: a group's data edge at (clock slew, data slew), the data edge `offset` from
    the clock's (s), the preload's clock slew, the output watched and its load, the window after."""
    group: str
    pin: str
    clock: str
    output: str
    data_rising: bool
    captured: int
    out_level: int
    slew: float
    data_slew: float
    load: float
    pre_slew: float
    offset: float
    others: dict = field(default_factory=dict)    # the other data pins' levels
    settle: float = PRELOAD
    window: float = WINDOW
    tmax: float = CONSTRAINT_TMAX
    role: str = "run"

    def label(self, cell: str) -> str:
        return (f"{cell} {self.group} {self.clock}->{self.pin} data {'rise' if self.data_rising else 'fall'} clock "
                f"slew {self.slew:.4g} s data slew {self.data_slew:.4g} s offset {self.offset:.4g} s ({self.role})")


def ends(bench: Bench, h: Held) -> tuple[float, float]:
    """(passing, failing) offsets: SPAN beyond half the data edge and half the clock edge either side."""
    c = bench.cond
    half = c.ramp(h.pin, h.data_slew, h.data_rising) / 2 + c.ramp(h.clock, h.slew, True) / 2
    return half + SPAN, -(half + SPAN)


@dataclass
class HeldTimes:
    edge: float      # the measured clock edge starts
    c_in: float      # its input-threshold crossing
    data: float      # the constrained data edge starts
    dramp: float
    early: float     # hold: the data edge to the captured level starts
    back: float      # its 0-100% time
    pre: float
    fall: float      # the preload's clock fall starts
    tstop: float


def held_times(bench: Bench, h: Held) -> HeldTimes:
    c = bench.cond
    pre = c.ramp(h.clock, h.pre_slew, True)
    pre_back = c.ramp(h.clock, h.pre_slew, False)
    fall = T0 + pre + h.settle
    early = fall + pre_back
    dramp = c.ramp(h.pin, h.data_slew, h.data_rising)
    back = c.ramp(h.pin, h.data_slew, not h.data_rising)
    edge = early + back + ends(bench, h)[0] + dramp + MARGIN
    cramp = c.ramp(h.clock, h.slew, True)
    c_in = edge + cramp * c.header.input_threshold_pct_rise / 100
    # the part of the data ramp before it crosses its input threshold (a falling edge starts at the top)
    frac = (c.header.input_threshold_pct_rise / 100 if h.data_rising else
            1 - c.header.input_threshold_pct_fall / 100)
    data = (c_in - h.offset if h.group == "setup_rising" else c_in + h.offset) - dramp * frac
    return HeldTimes(edge, c_in, data, dramp, early, back, pre, fall, max(c_in, data + dramp) + h.window)


def held_point(bench: Bench, h: Held) -> Point:
    c = bench.cond
    s = held_times(bench, h)
    vc, vd = c.vdd[h.clock], c.vdd[h.pin]
    cramp = c.ramp(h.clock, h.slew, True)
    pwl = {h.clock: pwl_edges(0.0, [(T0, s.pre, vc), (s.fall, c.ramp(h.clock, h.pre_slew, False), 0.0),
                                    (s.edge, cramp, vc)], s.tstop)}
    other, cap = vd * (1 - h.captured), vd * h.captured
    if h.group == "setup_rising":       # the other level (the preload stores it), then the captured one
        pwl[h.pin] = pwl_edges(other, [(s.data, s.dramp, cap)], s.tstop)
    else:                               # the captured level from `early`, back to the other one `offset` late
        pwl[h.pin] = pwl_edges(other, [(s.early, s.back, cap), (s.data, s.dramp, other)], s.tstop)
    for p, level in h.others.items():
        pwl[p] = pwl_edges(c.vdd[p] * level, [], s.tstop)
    missing = [p for p in bench.inputs if p not in pwl]
    if missing:
        raise VerifyError(f"{h.label(bench.model.name)}: input {missing[0]} has no level")
    loads = {o: (h.load if o == h.output else 0.0) for o in bench.outputs}
    return Point(h.label(bench.model.name), pwl, loads, {}, "tran", s.tstop, h.tmax)


def measure_held(bench: Bench, h: Held, plot) -> dict:
    """The clock-to-output delay of the edge to the captured level (inf where the output makes none, or
    does not reach and keep that level after it), and the offset as the waveforms show it.  An output not
    at the other level when the measured edge starts raises wave.WaveError (a longer preload)."""
    c = bench.cond
    s = held_times(bench, h)
    t = np.asarray(plot["time"], float)
    clk = np.asarray(plot[f"v({node(h.clock)})"], float)
    d = np.asarray(plot[f"v({node(h.pin)})"], float)
    q = np.asarray(plot[f"v({node(h.output)})"], float)
    vdd = c.vdd[h.output]
    target = vdd * h.out_level
    start = vdd - target
    v_at = float(np.interp(s.edge, t, q))
    if abs(v_at - start) > SETTLE * vdd:
        raise wave.WaveError(f"output at {v_at:.3f} V when the measured clock edge starts ({s.edge:.4g} s): the "
                             f"preload had not settled it at {start:g} V within {h.settle:.3g} s")
    cc = wave.crossings(t, clk, c.in_level(h.clock, True), True)
    cc = cc[cc >= s.edge]
    dc = wave.crossings(t, d, c.in_level(h.pin, h.data_rising), h.data_rising)
    dc = dc[dc >= s.data - 1e-12]
    if not len(cc) or not len(dc):
        raise VerifyError(f"{h.label(bench.model.name)}: the {'clock' if not len(cc) else 'data'} edge does not "
                          "cross its input threshold")
    t_c, t_d = float(cc[0]), float(dc[0])
    offset = t_c - t_d if h.group == "setup_rising" else t_d - t_c
    rises = bool(h.out_level)
    cq = wave.crossings(t, q, c.out_level(h.output, rises), rises)
    cq = cq[cq >= s.edge]
    if not len(cq):
        return {"delay": np.inf, "offset": offset, "kept": False}
    t_q = float(cq[0])
    dev = np.abs(q[t >= t_q] - target)
    near = np.flatnonzero(dev <= GLITCH * vdd)
    kept = bool(near.size) and bool(np.all(dev[near[0]:] <= GLITCH * vdd))
    return {"delay": (t_q - t_c) if kept else np.inf, "offset": offset, "kept": kept}


def push(delay: float, reference: float) -> float:
    """Push-out in % of the reference (inf where the output did not capture, or did not keep the level)."""
    return (delay / reference - 1) * 100 if np.isfinite(delay) else np.inf


@dataclass
class Search:
    """One point's boundary search on the offset: runs (offset, push-out %), larger offsets passing; the
    passing end counts as passing (push-out 0: the reference's own offset, as the writer's)."""
    passing_end: float
    failing_end: float
    runs: list = field(default_factory=list)
    widths: list = field(default_factory=list)     # the bracket's width when each round was asked for
    steps: int = 0                                 # rounds that stepped toward an end of the search
    failure: str = ""

    def add(self, x: float, p: float) -> None:
        self.runs.append((float(x), float(p)))

    def bracket(self) -> tuple[tuple[float, float] | None, tuple[float, float] | None]:
        """(offset, push-out) of the passing run nearest the failing side and of the failing run nearest
        the passing side (None where there is none); a failing run above a passing one is a failure."""
        ok = [(x, p) for x, p in self.runs if p <= PUSH_OUT_PCT]
        bad = [(x, p) for x, p in self.runs if not p <= PUSH_OUT_PCT]
        xp, xf = min(ok, default=None), max(bad, default=None)
        if xp is not None and xf is not None and xf[0] >= xp[0]:
            self.failure = (f"the push-out is not monotone in the offset: {xp[1]:.3g}% at {xp[0]:.4g} s, "
                            f"{xf[1]:.3g}% at {xf[0]:.4g} s")
        return xp, xf

    def width(self) -> float:
        xp, xf = self.bracket()
        return xp[0] - xf[0] if xp is not None and xf is not None else np.inf

    def done(self) -> bool:
        return bool(self.failure) or self.width() <= RESOLUTION * (1 + 1e-6)

    def boundary(self) -> float:
        xp, xf = self.bracket()
        return 0.5 * (xp[0] + xf[0])

    def estimate(self) -> float | None:
        """Where the push-out reaches PUSH_OUT_PCT: the secant of its log through the two runs whose
        push-outs lie nearest it (of those at MIN_PUSH_PCT or more); None where there are not two."""
        target = math.log(PUSH_OUT_PCT)
        near = sorted({(x, p) for x, p in self.runs if np.isfinite(p) and p >= MIN_PUSH_PCT},
                      key=lambda r: abs(math.log(r[1]) - target))
        if len(near) >= 2:
            (x1, p1), (x2, p2) = near[:2]
            if x1 != x2 and (math.log(p2) - math.log(p1)) / (x2 - x1) < 0:
                return x1 + (target - math.log(p1)) * (x2 - x1) / (math.log(p2) - math.log(p1))
        return None

    def next_points(self, slope: float | None) -> list[float]:
        """The next round's offsets (the module docstring); none when done."""
        if self.done():
            return []
        xp, xf = self.bracket()
        e = self.estimate()
        if xf is None:                    # no failing run yet: toward the failing end
            if any(abs(x - self.failing_end) < 1e-18 for x, _ in self.runs):
                self.failure = f"the output still captures the data {-self.failing_end:.3g} s on the failing side"
                return []
            near = [(x, p) for x, p in self.runs if np.isfinite(p) and p >= MIN_PUSH_PCT]
            if (e is None or not e < xp[0]) and near and slope:    # one run to extrapolate from
                x1, p1 = min(near)
                e = x1 - (math.log(PUSH_OUT_PCT) - math.log(p1)) / slope
            self.steps += 1
            e = (xp[0] - TOLERANCE * 4.0 ** (self.steps - 1) if e is None or not e < xp[0]
                 else min(e - RESOLUTION / 2, xp[0] - RESOLUTION))
            return [max(e, self.failing_end)]
        w = xp[0] - xf[0]
        mid = 0.5 * (xp[0] + xf[0])
        if w <= 2 * RESOLUTION:
            return [mid]
        stalled = len(self.widths) >= 2 and w > 0.5 * self.widths[-2]    # two rounds without halving
        self.widths.append(w)
        inside = e is not None and xf[0] < e < xp[0]
        if xp == (self.passing_end, 0.0) and (stalled or not inside):   # only the passing end passes: step up
            self.steps += 1
            return [min(xf[0] + TOLERANCE * 4.0 ** (self.steps - 1), mid)]
        if stalled:
            return [mid]
        e = e if inside else mid
        if e - xf[0] <= RESOLUTION / 2:
            return [xf[0] + RESOLUTION]
        if xp[0] - e <= RESOLUTION / 2:
            return [xp[0] - RESOLUTION]
        return [e - RESOLUTION / 2, e + RESOLUTION / 2]


def judged(index, pick=None) -> list[float]:
    """The values of one axis of a setup or hold table the gate judges: geometric midpoints of the table's
    own index intervals, CONSTRAINT_POINTS of them spread with the first and last interval among them
    (check.verify.points), or the intervals `pick` names by index."""
    return pts.midpoints(index, pick or pts.spread(len(index) - 1, CONSTRAINT_POINTS))


def held_plan(bench: Bench, slew_pick=None, load_pick=None):
    """Every setup_rising / hold_rising table's off-grid points: (Held at the file's value, row fields)."""
    model = bench.model
    clock = clock_pin(model)
    dpins = data_pins(bench, clock)
    out = []
    for pin in dpins:
        for tg in model.pins[pin].timing:
            if tg.timing_type not in CONSTRAINT_TYPES:
                continue
            if tg.related_pin != clock:
                raise VerifyError(f"{model.name} {tg.related_pin}->{pin} {tg.timing_type}: the ff group's clock is "
                                  f"{clock}")
            if not acting_rising(model):
                raise VerifyError(f"{model.name} {pin} {tg.timing_type}: the ff group acts on {clock} falling")
            others = {p: 0 for p in dpins if p != pin}
            o = watched_output(model, bench.outputs, pin, others)
            load = clock_load(model, clock, o)
            eg = edge_group(model, o, clock)
            for rising in (True, False):
                tab = tg.tables.get(CONSTRAINT[rising])
                if tab is None:
                    continue
                slews, dslews = judged(tab.index_1, slew_pick), judged(tab.index_2, load_pick)
                captured = int(rising) if tg.timing_type == "setup_rising" else int(not rising)
                level = after_edge(model, o, {**others, pin: captured})
                for cs in slews:
                    d, tr = claim(eg, bool(level), cs, load)
                    window = max(WINDOW, WINDOW_REFS * d)
                    for ds in dslews:
                        value = interpolate(tab.index_1, tab.index_2, tab.values, cs, ds)
                        h = Held(tg.timing_type, pin, clock, o, rising, captured, level, cs, ds, load,
                                 float(tab.index_1[0]), value, others, window=window)
                        out.append((h, {"cell": model.name, "pin": pin, "related_pin": clock, "timing_sense": "",
                                        "timing_type": tg.timing_type, "table": CONSTRAINT[rising],
                                        "input_edge": "rise" if rising else "fall", "slew": cs, "load": ds,
                                        "liberty": value}))
    return out


def run_held(bench: Bench, batch: list[Held], plots: list, name: str, stats: dict) -> list:
    """Measurements of runs whose first plots are given (a longer preload where the output had not settled,
    run again in sessions of their own); an entry is a dict, or a str naming why the run failed."""
    out: list = [None] * len(batch)
    todo = list(range(len(batch)))
    for attempt in range(ATTEMPTS):
        if attempt > 0:
            plots = simulate(bench, [held_point(bench, batch[k]) for k in todo], f"{name}_again{attempt}", stats)
            stats["constraint_transients"] = stats.get("constraint_transients", 0) + len(todo)
        again = []
        for k, plot in zip(todo, plots):
            if isinstance(plot, Exception):
                out[k] = str(plot)
                continue
            try:
                out[k] = measure_held(bench, batch[k], plot)
            except wave.WaveError as e:
                batch[k].settle *= 4
                out[k] = f"{batch[k].label(bench.model.name)}: {e}"
                again.append(k)
        if not again:
            break
        todo = again
    return out


def held_rows(bench: Bench, plan: list, searches: list[Search], refs: dict) -> list[dict]:
    """One row per constraint point: ngspice's boundary (the final bracket's midpoint) and L - B in ps, or
    the search's failure with an infinite error (never a value)."""
    out = []
    for (h, row), s in zip(plan, searches):
        if not s.failure and not s.done():
            s.failure = f"no bracket within {RESOLUTION:.3g} s in {ROUNDS} rounds"
        if s.failure:
            boundary, err, failure = np.nan, np.inf, f"{h.label(bench.model.name)}: {s.failure}"
        else:
            boundary = s.boundary()
            err, failure = (h.offset - boundary) * 1e12, ""
        out.append({**row, "spice": boundary, "err_pct": np.nan, "err_ps": err, "failure": failure})
    return out


def table_slopes(plan: list, searches: list[Search]) -> dict:
    """Per (group, table): the median slope of log push-out over offset (1/s, push-out growing as the
    offset falls) between the +-TOLERANCE runs of its points where both captured."""
    found: dict = {}
    for (h, _), s in zip(plan, searches):
        pm = {round((x - h.offset) / TOLERANCE): p for x, p in s.runs if abs(abs(x - h.offset) - TOLERANCE) < 1e-16}
        lo, hi = pm.get(-1), pm.get(1)
        if lo is not None and hi is not None and np.isfinite(lo) and lo > 0 and hi > 0 and lo > hi:
            found.setdefault((h.group, h.data_rising), []).append((math.log(lo) - math.log(hi)) / (2 * TOLERANCE))
    return {k: float(np.median(v)) for k, v in found.items()}


# --- the whole ---------------------------------------------------------------------------------------

def rows(bench: Bench, slew_pick=None, load_pick=None, on_grid: bool = False, stats: dict | None = None,
         held: bool = True, edges: bool = True) -> pd.DataFrame:
    """A flip-flop's rows: its edge groups at the off-grid points (on_grid: the grid's corners and middle),
    and off the grid its setup_rising and hold_rising tables (held, edges: False leaves that kind out, for
    a test that edits one kind of group); a timing group of any other type is an error naming it.  stats
    (sessions, seconds inside ngspice, transients, edge_transients, constraint_transients, rounds) is
    added to."""
    stats = stats if stats is not None else {}
    for k in ("sessions", "seconds", "transients", "edge_transients", "constraint_transients", "rounds"):
        stats.setdefault(k, 0)
    model = bench.model
    clock = clock_pin(model)
    for p, pin in model.pins.items():
        for tg in pin.timing:
            if tg.timing_type not in EDGE_TYPES and tg.timing_type not in CONSTRAINT_TYPES:
                raise VerifyError(f"{model.name} {tg.related_pin}->{p}: timing_type {tg.timing_type} is not verified "
                                  "by this stage")
    cell = model.name
    trains, groups = train_plan(bench, slew_pick, load_pick, on_grid) if edges else ([], [])
    plan = held_plan(bench, slew_pick, load_pick) if held and not on_grid else []
    # the references: one per (group, data edge, clock slew), at the largest data slew judged there
    ref_of: dict = {}
    for h, _ in plan:
        key = (h.group, h.pin, h.data_rising, h.slew)
        if key not in ref_of or h.data_slew > ref_of[key].data_slew:
            ref_of[key] = h
    ref_runs = {k: replace(h, offset=ends(bench, h)[0], window=max(WINDOW, REFERENCE_WINDOW), role="reference")
                for k, h in ref_of.items()}
    searches = [Search(*ends(bench, h)) for h, _ in plan]
    for s in searches:
        s.add(s.passing_end, 0.0)
    first = [(k, replace(h, offset=h.offset + d, role=f"{'+' if d > 0 else '-'}{TOLERANCE * 1e12:g} ps"))
             for k, (h, _) in enumerate(plan) for d in (-TOLERANCE, TOLERANCE)
             if searches[k].failing_end < h.offset + d < searches[k].passing_end]
    held_batch = list(ref_runs.values()) + [h for _, h in first]
    results, extra = run_trains(bench, trains, [held_point(bench, h) for h in held_batch], stats, "sequential")
    out = train_rows(cell, trains, groups, results)
    if not plan:
        return pd.DataFrame(out, columns=ROW_COLUMNS)
    stats["constraint_transients"] += len(held_batch)
    measured = run_held(bench, held_batch, extra, "sequential", stats)
    refs = {}
    for k, m in zip(ref_runs, measured[:len(ref_runs)]):
        refs[k] = m["delay"] if isinstance(m, dict) and np.isfinite(m["delay"]) else (
            m if isinstance(m, str) else f"the output does not capture the data {ref_runs[k].offset:.3g} s from the "
                                         f"clock edge")
    for n, (h, _) in enumerate(plan):
        r = refs[(h.group, h.pin, h.data_rising, h.slew)]
        if isinstance(r, str):
            searches[n].failure = f"reference: {r}"
    for (k, h), m in zip(first, measured[len(ref_runs):]):
        _record(searches[k], h, m, refs)
    slopes = table_slopes(plan, searches)
    for r in range(ROUNDS):
        todo = [(k, x) for k, (h, _) in enumerate(plan)
                for x in searches[k].next_points(slopes.get((h.group, h.data_rising)))]
        if not todo:
            break
        batch = [replace(plan[k][0], offset=x, role=f"round {r + 1}") for k, x in todo]
        plots = simulate(bench, [held_point(bench, h) for h in batch], f"sequential_round{r + 1}", stats)
        stats["constraint_transients"] += len(batch)
        stats["rounds"] = r + 1
        for (k, _), h, m in zip(todo, batch, run_held(bench, batch, plots, f"sequential_round{r + 1}", stats)):
            _record(searches[k], h, m, refs)
    return pd.DataFrame(out + held_rows(bench, plan, searches, refs), columns=ROW_COLUMNS + ["err_ps"])


def _record(search: Search, h: Held, m, refs: dict) -> None:
    """A run's push-out into its search (a failed run: the search's failure)."""
    if search.failure:
        return
    ref = refs[(h.group, h.pin, h.data_rising, h.slew)]
    if isinstance(m, str):
        search.failure = m
    elif not isinstance(ref, str):
        search.add(h.offset, push(m["delay"], ref))
