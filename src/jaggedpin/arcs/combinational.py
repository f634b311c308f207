"""Combinational delay and transition: cell_rise, cell_fall, rise_transition, fall_transition per arc.

Every (arc, side state, input edge, slew, load) of the grid is one transient: a linear ramp on the
related pin, the side inputs held, a capacitor on the output.  Probes at the grid's four corners
set each point's stop time and step; a point whose waveform shows the step was too coarse for its
output edge, or no far crossing of it, is rerun refined.  Where several side states sensitise one
timing group, each table holds, point by point, the worst (largest) value over those states.

Each transient of the probes and the sweep halts just past the last crossing it measures (ngspice's
`stop when`, sim.deck.Point.stop): the input ramp over and the output past its far slew threshold.
Its tstop and maximum step stay as for the full run, so the waveform up to the halt is the full
run's (ngspice's step control does not look ahead; tests/test_timestep.py compares them).  Measured
characterising inv_1, nand2_1, nand4_1, a21oi_1 (rc, plain): 0.55-0.57x the time points, the same tables.

Step control: ngspice's own truncation-error control, tightened (sim.deck OPTIONS: trtol=0.03),
sets the step where the waveforms move; the maximum step only keeps it from growing past
1/TAIL_STEPS of the window.  Each point's waveform is then checked to hold EDGE_STEPS steps across
its output edge, else it is rerun with the step bounded everywhere (edge / FIRST_STEPS).
Measured on fa_1 (rc, 61 points spread over the grid) against a run at a quarter of the former
step: delay within 0.08%, transition within 0.6% (the former setting, a maximum step of 1/25 of
the output edge over the whole window and the input ramp in 25 breakpoint segments: 0.16% and
0.9%) with 0.58x the time points (reports/bench.md).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, replace

import numpy as np
import pandas as pd

from ..characterize import refine as refinement
from ..characterize.grids import Grid, grid_for, own_loads, shipped_grid
from ..characterize.logic import plan_arcs
from ..characterize.ports import CharacterizeError
from ..model import Cell, Table, TimingGroup
from ..model.function import Arc, output_rises, sdf_cond, when_expr
from ..model.lookup import interpolate
from ..sim import deck
from ..wave import measure
from ..wave.stimulus import edge_time, flat, input_pct, output_pct, ramp, ramp_for, slew_pcts
from .base import Plan

T0 = 20e-12          # time the input edge starts; the circuit sits at its DC point before
STEPS_PER_EDGE = 20  # where the maximum step bounds the step: at most the output edge (0-100%) / this
FIRST_STEPS = 25     # a bounded step aims a little finer (edge / this), so few points need a rerun
TAIL_STEPS = 100     # the maximum step is at least the window / this: the error control does the rest
# Steps the waveform must show across its output edge (0-100% time over the largest step between the
# slew thresholds).  Measured on fa_1 (rc) against a quarter-step run: with >= 12 the transition is
# within 0.6%; at 9 it is off by up to 1.5%, at 5 by up to 11%.
EDGE_STEPS = 12
SETTLE = 0.01        # output within 1% of vdd of its final rail at the end of a transient
# A delay near zero (under NEAR_ZERO of the output's 0-100% edge: a slow input, the output crossing its
# threshold while the input still ramps) needs a finer step than the edge alone: its error is absolute.
# Measured on nand2_8 rc B->Y falling at 1500 ps, 0.5 fF (delay 2.3 ps, edge 238 ps) against the
# verification stage (issue 22): at the former step (tstop / TAIL_STEPS, 32.6 ps, 16 steps across the
# edge) 2.204 ps; at edge / 60 (4 ps) 2.343; at 2 ps 2.323; at 1 ps 2.320; at 0.6 ps 2.319.  Such a point
# runs again at edge / NEAR_ZERO_STEPS (about 8% of make's combinational points, 2026-12-18).
NEAR_ZERO = 0.25
NEAR_ZERO_STEPS = 60

PROBE_WINDOW = 20e-9   # probes run this long after the input edge, with ngspice's own step control
PROBE_TMAX = PROBE_WINDOW / 100   # ngspice's own step control does the rest; probes only estimate

# Where the side states of an arc move its delay by more than this (median over the grid of
# (slowest - fastest) / fastest, per point), one timing group per state is written with its `when`
# and `sdf_cond`, beside the default group (the slowest state): OpenSTA uses a state's group when
# the side inputs are constant and the default otherwise (measured: tests/test_when.py).
WHEN_SPREAD_PCT = 5.0

TABLE_OF = {(True, "delay"): "cell_rise", (False, "delay"): "cell_fall",
            (True, "transition"): "rise_transition", (False, "transition"): "fall_transition"}


@dataclass
class Setting:
    """Stop time, maximum step, and how many equal segments the input ramp is written in (each
    segment end is a breakpoint, where ngspice cuts its step to a tenth of the segment: one
    segment, a plain ramp, unless a bench wants the step bounded while the input moves).
    stop_at_edge: the transient halts just past its last measured crossing (module docstring);
    off, it runs to tstop and its output must have settled (a window of fixed length, a study's)."""
    tstop: float
    tmax: float
    ramp_segments: int = 1
    stop_at_edge: bool = False


def probe_setting(ramp_full: float) -> Setting:
    """Probes only estimate delay and output edge, to set the sweep's windows and steps."""
    return Setting(T0 + ramp_full + PROBE_WINDOW, PROBE_TMAX, stop_at_edge=True)


def sweep_setting(ramp_full: float, delay_est: float, edge_est: float) -> Setting:
    """Stop time from the expected delay and output edge (0-100% time); maximum step the larger of
    1/FIRST_STEPS of the edge and 1/TAIL_STEPS of the window (the error control sets the step).
    The transient halts at its last crossing; tstop still sets the step as for the full window."""
    edge_est = max(edge_est, 1e-12)
    tstop = T0 + ramp_full + 3.0 * (max(delay_est, 0.0) + edge_est) + 20e-12
    return Setting(tstop, max(edge_est / FIRST_STEPS, tstop / TAIL_STEPS), stop_at_edge=True)


def stop_conditions(header, out_node: str, out_rising: bool, after: float) -> list[tuple[str, str, float]]:
    """sim.deck.Point.stop of a transient that ends at its last measured crossing: time past `after`
    (the input ramp's end: the charge windows need the whole input edge) and the output past its far
    slew threshold in the direction it moves."""
    lo, hi = slew_pcts(header, out_rising)
    far = header.vdd * (hi if out_rising else lo) / 100
    return [("time", "gt", after), (f"v({out_node})", "gt" if out_rising else "lt", far)]


def edge_steps(header, t, vout, out_rising: bool, edge: float, after: float = T0) -> float:
    """Steps across an output edge: its 0-100% time over the largest time step between its slew
    thresholds (the steps that straddle them included)."""
    lo, hi = slew_pcts(header, out_rising)
    vdd = header.vdd
    first, second = (lo, hi) if out_rising else (hi, lo)
    t_a = measure.crossing(t, vout, vdd * first / 100, out_rising, after)
    t_b = measure.crossing(t, vout, vdd * second / 100, out_rising, t_a)
    t = np.asarray(t, float)
    i0 = max(int(np.searchsorted(t, t_a)) - 1, 0)
    i1 = min(int(np.searchsorted(t, t_b)), len(t) - 1)
    return edge / float(np.diff(t[i0:i1 + 1]).max())


@dataclass
class PointSpec:
    """One transient of the sweep, with what it measures."""
    arc: int
    state: int
    related_pin: str
    pin: str
    timing_sense: str
    state_sense: str
    side: dict
    input_rising: bool
    i_slew: int
    i_load: int
    slew: float
    load: float
    setting: Setting
    grid: str = "liberty"   # "liberty": a point of our table; "probe": a refinement probe (characterize.refine)
    on_shipped: bool = False   # on the corner's shipped index (the grid refinement starts from)

    def label(self, cell: str) -> str:
        side = ",".join(f"{p}={v}" for p, v in self.side.items())
        return (f"{cell} arc {self.related_pin}->{self.pin} {self.timing_sense} [{side}] "
                f"input {'rise' if self.input_rising else 'fall'} slew {self.slew:.4g} s load {self.load:.4g} F")


def point_ramp(header, ps: PointSpec) -> float:
    """0-100% time of the point's input ramp."""
    return ramp_for(header, ps.slew, ps.input_rising)


def out_rises(ps: PointSpec) -> bool:
    """Does the point's output rise: a three-state enable point's goes to the level it drives, any
    other's follows its sense and input edge."""
    driven = getattr(ps, "driven", None)
    return bool(driven) if driven is not None else output_rises(ps.state_sense, ps.input_rising)


def table_rises(ps: PointSpec) -> bool:
    """The output edge of the table a point's value goes to: out_rises, except a three-state disable
    point's, which leaves its driven level (its cell_rise: 0 -> Z)."""
    return out_rises(ps) != (getattr(ps, "mode", None) == "disable")


def own_capacitance(ctx, pin: str, out_rising: bool) -> float | None:
    """A tri-state output's own pin capacitance of one output edge (ctx.own_capacitance); None for an
    output without one; an error where it is not measured yet."""
    if pin not in ctx.own_capacitance:
        return None
    own = ctx.own_capacitance[pin]
    if own is None:
        raise CharacterizeError(f"{ctx.cell} {pin}: a tri-state output's table before its own Z capacitance is "
                                "measured (arcs.KINDS runs pin_capacitance first)")
    return own[0 if out_rising else 1]


def index_loads(ctx, pin: str, out_rising: bool | None, loads) -> list[float]:
    """The load index of an output edge's tables from the kit's: the kit's own, or for a tri-state output
    the same loads outside the cell plus our own pin's (characterize.grids.own_loads)."""
    if pin not in ctx.own_capacitance:
        return list(loads)
    if out_rising is None:
        raise CharacterizeError(f"{ctx.cell} {pin}: a tri-state output's tables share one index over both edges")
    shipped = ctx.shipped.pins[pin].edge_capacitances()
    if shipped is None:
        raise CharacterizeError(f"{ctx.cell} {pin}: the kit's tri-state output has no capacitance to read its index by")
    return own_loads(loads, shipped[0 if out_rising else 1], own_capacitance(ctx, pin, out_rising))


def external_load(ctx, ps: PointSpec) -> float:
    """The capacitor a point attaches outside the cell for its table's index value (ps.load): the index
    less the output's own pin capacitance of the table's edge where it has one (a tri-state output,
    ctx.own_capacitance).  OpenSTA counts a driver's own pin capacitance (rise_ or fall_capacitance by
    its output edge, else capacitance), and every other pin's on the net, in the load it looks the
    driver's tables up at (tests/cases/tristate_load); the index is the load outside the cell plus
    the pin's own, as the kit's tri-state index is (its first value is Z's capacitance plus 0.5 fF)."""
    own = own_capacitance(ctx, ps.pin, table_rises(ps))
    if own is None:
        return ps.load
    if ps.load < own:
        raise CharacterizeError(f"{ps.label(ctx.cell)}: index {ps.load * 1e15:.4g} fF is below the output's own "
                                f"{own * 1e15:.4g} fF")
    return ps.load - own


def settle_time(ctx, ps: PointSpec, plot) -> float:
    """When the point's output has settled within SETTLE of its final rail (after the input edge starts)."""
    vdd = ctx.header.vdd
    vout = plot[f"v({deck.node(ps.pin, ctx.ports.inputs, ctx.ports.outputs)})"]
    return measure.settled_time(plot["time"], vout, vdd if out_rises(ps) else 0.0, SETTLE * vdd, after=T0)


def sweep_specs(header, arcs: list[Arc], grids: dict, grid: str = "liberty") -> list[PointSpec]:
    """Every (arc, side state, input edge, slew, load) on the grid of the output edge it makes
    (characterize.grids.grid_for; an edge without a grid is not run), with a first step setting."""
    specs = []
    for ai, a in enumerate(arcs):
        for si, (side, sense) in enumerate(zip(a.side_states, a.state_senses)):
            for rising in (True, False):
                g = grid_for(grids, a.pin, a.related_pin, "combinational", output_rises(sense, rising))
                if g is None:
                    continue
                for i, slew in enumerate(g.slews):
                    r = ramp_for(header, slew, rising)
                    for j, load in enumerate(g.loads):
                        specs.append(PointSpec(ai, si, a.related_pin, a.pin, a.timing_sense, sense, side,
                                               rising, i, j, slew, load, probe_setting(r), grid))
    return specs


def grid_plan(ctx, arcs: list, specs_of, what: str, kind) -> Plan:
    """The plan of a kind's arcs (anything with pin and related_pin): every grid of the kind
    (kind.grid_keys) starts from the corner's shipped index of its pin pair; specs_of(ctx, arcs,
    grids, tag) makes the points, all on the shipped grid."""
    if ctx.shipped is None:
        raise CharacterizeError(f"{ctx.cell}: no shipped table gives the index grid at {ctx.lib} {ctx.corner}")
    grids = {}
    for a in arcs:
        for k in kind.grid_keys(a):
            g = shipped_grid(ctx.shipped, a.pin, a.related_pin)
            grids.setdefault(k, Grid(list(g.slews), index_loads(ctx, a.pin, k[3], g.loads)))
    specs = specs_of(ctx, arcs, grids, "liberty")
    for s in specs:
        s.on_shipped = True
    ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): {len(arcs)} {what} arcs, {len(specs)} transients on the shipped grid")
    return Plan(specs, {"arcs": arcs, "grids": grids})


def grid_tables(sub: pd.DataFrame, grid_of, what: str, quantities=("delay", "transition")) -> dict[str, Table]:
    """cell_rise/cell_fall/rise_transition/fall_transition of one arc's grid rows (worst side state),
    each on the grid of its output edge: grid_of(out_rising) -> Grid."""
    tables = {}
    for out_rising in (True, False):
        part = sub[sub.out_rising == out_rising]
        if part.empty:
            continue
        g = grid_of(out_rising)
        for q in quantities:
            name = TABLE_OF[(out_rising, q)]
            tables[name] = Table("delay", list(g.slews), list(g.loads),
                                 _grid_values(part, q, g.slews, g.loads, f"{what} {name}"))
    return tables


def state_spread_pct(rows: pd.DataFrame) -> float:
    """Median over an arc's points on the shipped grid (both output edges; rows of the shipped grid,
    every run's, however each table's index is refined) of (slowest - fastest) / fastest delay across
    its side states; 0 for an arc with one state.  Rows without `on_shipped` (written before the index
    was refined per table): all of them."""
    if "on_shipped" in rows:
        rows = rows[rows.on_shipped.astype(bool)]
    if rows.state.nunique() < 2:
        return 0.0
    piv = rows.pivot_table(index=["out_rising", "i_slew", "i_load"], columns="state", values="delay")
    spread = (piv.max(axis=1) - piv.min(axis=1)) / piv.min(axis=1).abs() * 100.0
    return float(spread.median())


def _grid_values(df: pd.DataFrame, quantity: str, slews, loads, what: str) -> list[list[float]]:
    worst = df.groupby(["i_slew", "i_load"])[quantity].max()
    values = np.full((len(slews), len(loads)), np.nan)
    for (i, j), v in worst.items():
        values[int(i), int(j)] = v
    if np.isnan(values).any():
        missing = [(slews[i], loads[j]) for i, j in zip(*np.nonzero(np.isnan(values)))]
        raise CharacterizeError(f"{what}: no measured value at (slew, load) {missing[:3]}")
    return values.tolist()


class Combinational:
    """The kind: see the module docstring."""
    name = "combinational"
    on = ()
    timing_types = ("combinational",)
    groups = ("timing",)

    def applies(self, ctx) -> bool:
        """Cells with an output that depends on an input (tie cells and decaps have none); not a flip-flop."""
        return ctx.ff is None and bool(ctx.ports.inputs and ctx.ports.outputs) and any(
            len(set(ctx.tables[o].values())) > 1 for o in ctx.ports.outputs)

    def plan(self, ctx) -> Plan:
        if ctx.shipped is None:
            raise CharacterizeError(f"{ctx.cell}: no shipped table gives the index grid at {ctx.lib} {ctx.corner}")
        return grid_plan(ctx, plan_arcs(ctx.ports, ctx.tables, ctx.shipped), self.specs_of, "combinational", self)

    # --- the index of each table, refined where interpolation needs it (characterize.refine) -------

    def grid_keys(self, arc) -> list:
        """The grids of an arc's group: one per output edge (cell_rise and cell_fall each their own)."""
        return [(arc.pin, arc.related_pin, "combinational", edge) for edge in (True, False)]

    def row_key(self, plan: Plan, row) -> tuple:
        a = plan.info["arcs"][int(row.arc)]
        return (a.pin, a.related_pin, "combinational", bool(row.out_rising))

    def quantities(self, key) -> tuple:
        return ("delay", "transition")

    def per_state(self, plan: Plan, rows: pd.DataFrame) -> bool:
        """Do an arc's side states get tables of their own (build: `when` groups)?  rows: the arc's grid rows."""
        a = plan.info["arcs"][int(rows.arc.iloc[0])]
        return getattr(a, "when", None) is None and state_spread_pct(rows) > WHEN_SPREAD_PCT

    def specs_of(self, ctx, arcs, grids, tag) -> list:
        return sweep_specs(ctx.header, arcs, grids, tag)

    def specs_at(self, ctx, plan: Plan, parts: dict, tag: str) -> list:
        """The points of each grid key's cross products (parts: key -> [Grid]); specs_of given one key
        makes the points of that key's output edge only (characterize.grids.grid_for)."""
        return [s for k, grids in parts.items() for g in grids for s in self.specs_of(ctx, plan.info["arcs"], {k: g}, tag)]

    def settings_from(self, ctx, specs: list, rows: pd.DataFrame) -> None:
        """Stop time and step of new points from the delay and output edge measured on the current grid
        of the same arc, side state and input edge (bilinear, clamped to the grid)."""
        own = rows[rows.grid == "liberty"]
        cache = {}
        for s in specs:
            key = (s.arc, s.state, s.input_rising)
            if key not in cache:
                sub = own[(own.arc == s.arc) & (own.state == s.state) & (own.input_rising == s.input_rising)]
                d = sub.pivot_table(index="slew", columns="load", values="delay")
                e = sub.pivot_table(index="slew", columns="load", values="edge_time")
                if d.empty or d.isna().any().any() or e.isna().any().any():
                    raise CharacterizeError(f"{s.label(ctx.cell)}: no complete grid measured to set its window from")
                cache[key] = (d, e)
            d, e = cache[key]
            x = min(max(s.slew, d.index[0]), d.index[-1])
            y = min(max(s.load, d.columns[0]), d.columns[-1])
            s.setting = sweep_setting(point_ramp(ctx.header, s),
                                      interpolate(d.index, d.columns, d.values, x, y),
                                      interpolate(e.index, e.columns, e.values, x, y))

    def refine(self, ctx, plan: Plan, rows: pd.DataFrame, run_specs) -> pd.DataFrame:
        return refinement.refine(ctx, self, plan, rows, run_specs)

    def stimulus(self, ctx, ps: PointSpec) -> deck.Point:
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        full = ramp_for(header, ps.slew, ps.input_rising)
        v0, v1 = (0.0, vdd) if ps.input_rising else (vdd, 0.0)
        pwl = {p: flat(vdd * v) for p, v in ps.side.items()}
        pwl[ps.related_pin] = ramp(v0, v1, T0, full, ps.setting.ramp_segments)
        loads = {o: 0.0 for o in cp.outputs}
        loads[ps.pin] = external_load(ctx, ps)
        ins, outs = cp.inputs, cp.outputs
        save = [f"v({deck.node(ps.related_pin, ins, outs)})", f"v({deck.node(ps.pin, ins, outs)})",
                f"i({deck.source(ps.related_pin)})"]
        stop = (stop_conditions(header, deck.node(ps.pin, ins, outs), out_rises(ps), T0 + full)
                if ps.setting.stop_at_edge else [])
        return deck.Point(ps.label(ctx.cell), pwl, loads, "tran", ps.setting.tstop, ps.setting.tmax, save,
                          stop=stop)

    def measure(self, ctx, ps: PointSpec, plot) -> dict:
        """Delay and output transition of one transient, and whether its step was fine enough.  The settled
        output (t_settle, full runs only) kept a window too short for the whole edge from passing; a halted
        transient has not settled, and a window too short shows it no far crossing: an error, rerun by retry."""
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        t = plot["time"]
        vin = plot[f"v({deck.node(ps.related_pin, cp.inputs, cp.outputs)})"]
        vout = plot[f"v({deck.node(ps.pin, cp.inputs, cp.outputs)})"]
        out_rising = output_rises(ps.state_sense, ps.input_rising)
        lo, hi = slew_pcts(header, out_rising)
        d = measure.delay(t, vin, vout, vdd, ps.input_rising, out_rising, input_pct(header, ps.input_rising),
                          output_pct(header, out_rising), after=T0)
        tr = measure.transition(t, vout, vdd, out_rising, lo, hi, header.slew_derate_from_library, after=T0)
        settled = {} if ps.setting.stop_at_edge else {"t_settle": settle_time(ctx, ps, plot)}
        edge = edge_time(header, tr, out_rising)
        steps = edge_steps(header, t, vout, out_rising, edge)
        return {"delay": d, "transition": tr, "out_rising": out_rising, **settled,
                "edge_time": edge, "ramp": point_ramp(header, ps), "edge_steps": steps,
                "step_ok": steps >= EDGE_STEPS}

    def retry(self, ctx, ps: PointSpec, m: dict | None, error: Exception | None) -> str | None:
        if error is not None:      # no edge, no far crossing, or not settled: a longer window
            ps.setting = replace(ps.setting, tstop=ps.setting.tstop * 4)
            return str(error)
        if not m.pop("step_ok"):   # too few steps across the output edge: bound the step everywhere
            why = (f"{m.get('edge_steps', 0):.1f} steps across an output edge of {m['edge_time']:.3g} s "
                   f"(maximum step {ps.setting.tmax:.3g} s)")
            ps.setting = replace(ps.setting, tmax=m["edge_time"] / FIRST_STEPS)
            return why
        edge, delay = m.get("edge_time"), m.get("delay")
        if (edge is not None and delay is not None and np.isfinite(edge) and np.isfinite(delay)
                and abs(delay) < NEAR_ZERO * edge and ps.setting.tmax > 1.5 * edge / NEAR_ZERO_STEPS):
            why = (f"a delay of {delay:.3g} s near zero against an output edge of {edge:.3g} s (maximum step "
                   f"{ps.setting.tmax:.3g} s)")
            ps.setting = replace(ps.setting, tmax=edge / NEAR_ZERO_STEPS)
            return why
        return None

    def describe(self, ps: PointSpec) -> dict:
        return {"pin": ps.pin, "related_pin": ps.related_pin, "timing_sense": ps.timing_sense,
                "arc": ps.arc, "state": ps.state, "state_sense": ps.state_sense,
                "side": json.dumps(ps.side, sort_keys=True),
                "input_rising": ps.input_rising, "i_slew": ps.i_slew, "i_load": ps.i_load,
                "slew": ps.slew, "load": ps.load, "tmax": ps.setting.tmax, "tstop": ps.setting.tstop,
                "stop_at_edge": ps.setting.stop_at_edge, "grid": ps.grid, "on_shipped": ps.on_shipped}

    def prepare(self, ctx, specs: list[PointSpec], simulate, tolerate: bool = False) -> None:
        """Probe the four grid corners of every (arc, state, edge) and set each point's stop time and
        step from the bilinear estimate of its delay and output edge."""
        groups: dict = {}
        for s in specs:
            groups.setdefault((s.arc, s.state, s.input_rising), []).append(s)
        probes = []
        for g in groups.values():
            i_max = max(x.i_slew for x in g)
            j_max = max(x.i_load for x in g)
            probes += [x for x in g if x.i_slew in (0, i_max) and x.i_load in (0, j_max)]
        res = simulate(probes, "probe")
        est = {}
        for ps, plot in zip(probes, res.plots):
            try:
                m = self.measure(ctx, ps, plot)
            except measure.MeasureError as e:
                if not tolerate:
                    raise CharacterizeError(f"{ps.label(ctx.cell)}: {e}") from None
                continue   # no edge: its group keeps the long probe window, and its points say so
            est[(ps.arc, ps.state, ps.input_rising, ps.i_slew, ps.i_load)] = (m["delay"], m["edge_time"])
        for key, g in groups.items():
            i_max = max(x.i_slew for x in g)
            j_max = max(x.i_load for x in g)
            s0, s1 = g[0].slew, next(x.slew for x in g if x.i_slew == i_max)
            c0, c1 = g[0].load, next(x.load for x in g if x.i_load == j_max)
            for x in g:
                u = (x.slew - s0) / (s1 - s0) if s1 > s0 else 0.0
                v = (x.load - c0) / (c1 - c0) if c1 > c0 else 0.0
                corners4 = [key + (i, j) for i, j in ((0, 0), (i_max, 0), (0, j_max), (i_max, j_max))]
                if not all(c in est for c in corners4):
                    continue
                vals = [est[c] for c in corners4]
                w = [(1 - u) * (1 - v), u * (1 - v), (1 - u) * v, u * v]
                d = sum(wi * val[0] for wi, val in zip(w, vals))
                e = sum(wi * val[1] for wi, val in zip(w, vals))
                x.setting = sweep_setting(point_ramp(ctx.header, x), d, e)
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): probe: {len(probes)} points in {res.seconds:.1f} s of ngspice")

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """Timing groups on the outputs (worst side state per point), each table on its own refined
        grid (the pin limits are read off the finished tables: characterize.cell, model.limits)."""
        arcs, grids = plan.info["arcs"], plan.info["grids"]
        own = rows[rows.grid == "liberty"]
        for ai, a in enumerate(arcs):
            grid_of = lambda e, a=a: grid_for(grids, a.pin, a.related_pin, "combinational", e)  # noqa: E731
            tg = TimingGroup(a.related_pin, a.timing_sense, "combinational", a.when,
                             tables=grid_tables(own[own.arc == ai], grid_of, f"{cell.name} {a.name}"),
                             side_states=a.side_states)
            cell.pins[a.pin].timing.append(tg)
            if a.when is None and state_spread_pct(own[own.arc == ai]) > WHEN_SPREAD_PCT:
                for si, (side, sense) in enumerate(zip(a.side_states, a.state_senses)):
                    sub = own[(own.arc == ai) & (own.state == si)]
                    cell.pins[a.pin].timing.append(TimingGroup(
                        a.related_pin, sense, "combinational", when_expr(side, ctx.ports.inputs),
                        sdf_cond(side, ctx.ports.inputs), grid_tables(sub, grid_of, f"{cell.name} {a.name} {side}"),
                        side_states=[side]))


KIND = Combinational()
