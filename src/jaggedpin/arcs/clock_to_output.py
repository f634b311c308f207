"""Clock-to-output arcs of a flip-flop: `timing_type : rising_edge` groups from the clock to each output,
cell_rise/cell_fall and rise/fall_transition over the clock's input transition x the output load, on
one index per group (both output edges: the clock playback times both at each point), refined as the
combinational tables' (characterize.refine); the clock's and the data pins' capacitance from
their own edges in the same transients.

Each (output, output edge, slew, load) is one transient (times from T0, the clock low and the data
at the level the output must leave):

    clock  _/~~~~~~~~\\_____________________________/~~~~~~~   acting edge at the point's slew
    data   ====before=====X====after=====================   changes after the clock falls
              preload      settle    D_BEFORE
    output  ...stores `before`, settled ...   -> `after` after the measured edge

- preload: the clock's acting edge with the grid's first slew stores `before` (the DC point of a
  storage loop is undefined); the output must have settled within SETTLE of that level when the
  measured edge starts, else the point runs again with a longer preload (retry).
- the data pins change once the clock is back low (the master is open), then stay settled D_BEFORE
  before the measured edge starts.  D_BEFORE = 2 ns: far past the time the master needs (a setup time
  is hundreds of ps at tt, reports/sequential.md), and the figures do not move when it doubles
  (reports/sequential.md: the bench run by `jaggedpin clock-bench`).
- delay from the clock's 2nd crossing of its input threshold (wave.measure.crossing, n=2: the
  preload's edge is the 1st) to the output's crossing after the measured edge starts; transition
  between the slew thresholds; steps across the output edge checked as for a combinational arc.
- the transient halts just past the measured edge's last crossing, as a combinational one: the
  measured clock edge's ramp over and the output past its far slew threshold (the preload's own
  crossings come before that edge starts); tstop and step as for the full window.

Windows and steps come from probes at the grid's four corners per (output, edge), as combinational.
Capacitances: CLK rise from the measured edge, CLK fall from the preload's falling edge, each data
pin's from its own edge (both directions over the points), all in the slew window
(arcs/capacitance.py: the window STA needs); per edge the median over the grid, the larger of the
two output edges (as the combinational side states).
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from types import SimpleNamespace

import numpy as np
import pandas as pd

from ..characterize.ports import CharacterizeError
from ..model import Cell, TimingGroup
from ..model import function as fn
from ..sim import deck
from ..wave import measure
from ..wave.stimulus import edge_time, edges, flat, input_pct, output_pct, ramp_for, slew_pcts
from .base import Plan
from ..characterize.grids import grid_for
from .capacitance import shipped_points, slew_capacitance
from .combinational import (EDGE_STEPS, SETTLE, T0, Combinational, PointSpec, edge_steps, grid_plan,
                            grid_tables, probe_setting, stop_conditions)

D_BEFORE = 2e-9          # s from the data's edge end to the measured clock edge's start (module docstring)
PROBE_SETTLE = 10e-9     # s the probes first give the preload to settle the output
PROBE_ATTEMPTS = 3       # a probe whose preload had not settled runs again with 4x that, twice at most
TIMING_TYPE = {True: "rising_edge", False: "falling_edge"}


@dataclass
class ClockSpec(PointSpec):
    """A PointSpec of a clock-to-output point: `state` 0 for the output's rising edge, 1 for falling;
    the data inputs before (stored by the preload) and after (stored by the measured edge); the
    preload's settling time; d_before: the data's settled time before the measured edge."""
    out_rising: bool = True
    before: dict = field(default_factory=dict)
    after: dict = field(default_factory=dict)
    settle: float = PROBE_SETTLE
    pre_slew: float = 0.0
    d_before: float = D_BEFORE

    def label(self, cell: str) -> str:
        return (f"{cell} arc {self.related_pin}->{self.pin} {TIMING_TYPE[self.input_rising]} output "
                f"{'rise' if self.out_rising else 'fall'} data {self.before}->{self.after} slew "
                f"{self.slew:.4g} s load {self.load:.4g} F")


@dataclass
class Schedule:
    """Absolute times of a point's events (s)."""
    pre: float        # 0-100% of the preload's and the data's edges
    fall: float       # the clock's return to its inactive level starts
    data: float       # the data's edge starts
    edge: float       # the measured edge starts
    ramp: float       # its 0-100% time
    tstop: float


def schedule(header, ps: ClockSpec) -> Schedule:
    pre = ramp_for(header, ps.pre_slew, ps.input_rising)
    fall = T0 + pre + ps.settle
    data = fall + pre
    edge = data + pre + ps.d_before
    ramp = ramp_for(header, ps.slew, ps.input_rising)
    return Schedule(pre, fall, data, edge, ramp, ps.setting.tstop - T0 + edge)


def data_pair(b, output: str, out_rising: bool) -> tuple[dict, dict]:
    """Data states (before, after) that take the output from one level to the other through an edge:
    the pair differing in the fewest pins, first in counting order."""
    pair = fn.toggle_pair(lambda s: b.next_value(output, s) ^ (not out_rising), list(b.data))
    if pair is None:
        raise CharacterizeError(f"{output}: no data state takes it {'up' if out_rising else 'down'} on a clock edge")
    return pair


class ClockToOutput(Combinational):
    """The kind: see the module docstring (probes, reruns and tables are a combinational arc's)."""
    name = "clock_to_output"
    on = ()
    timing_types = ("rising_edge",)
    groups = ("timing",)

    def applies(self, ctx) -> bool:
        return ctx.ff is not None

    def plan(self, ctx) -> Plan:
        b = ctx.ff
        if not b.rising:
            raise CharacterizeError(f"{ctx.cell}: clocked on {b.clock}'s falling edge: falling_edge arcs are not "
                                    f"built yet (GAPS.md notbuilt/timing_type/.../falling_edge)")
        arcs = [fn.Arc(o, b.clock, "non_unate", [], []) for o in ctx.ports.outputs]
        return grid_plan(ctx, arcs, self.specs_of, "clock-to-output", self)

    # one grid per group, both output edges on it: the clock playback (check.clock_edges) times both
    # edges at each point of its train
    def grid_keys(self, arc) -> list:
        return [(arc.pin, arc.related_pin, TIMING_TYPE[True], None)]

    def row_key(self, plan: Plan, row) -> tuple:
        a = plan.info["arcs"][int(row.arc)]
        return (a.pin, a.related_pin, TIMING_TYPE[True], None)

    def per_state(self, plan: Plan, rows) -> bool:
        return False     # the two states are the two output edges, each its own table

    def specs_of(self, ctx, arcs, grids, grid_name) -> list[ClockSpec]:
        specs = []
        for ai, a in enumerate(arcs):
            for si, out_rising in enumerate((True, False)):
                g = grid_for(grids, a.pin, a.related_pin, TIMING_TYPE[ctx.ff.rising], out_rising)
                if g is None:
                    continue
                before, after = data_pair(ctx.ff, a.pin, out_rising)
                for i, slew in enumerate(g.slews):
                    r = ramp_for(ctx.header, slew, ctx.ff.rising)
                    for j, load in enumerate(g.loads):
                        specs.append(ClockSpec(ai, si, a.related_pin, a.pin, "non_unate", "non_unate", after,
                                               ctx.ff.rising, i, j, slew, load, probe_setting(r), grid_name,
                                               out_rising=out_rising, before=before, after=after,
                                               pre_slew=g.slews[0]))
        return specs

    def stimulus(self, ctx, ps: ClockSpec) -> deck.Point:
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        s = schedule(header, ps)
        on, off = (vdd, 0.0) if ps.input_rising else (0.0, vdd)
        pwl = {ps.related_pin: edges(off, [(T0, s.pre, on), (s.fall, s.pre, off), (s.edge, s.ramp, on)])}
        for p in ctx.ff.data:
            v0, v1 = vdd * ps.before[p], vdd * ps.after[p]
            pwl[p] = edges(v0, [(s.data, s.pre, v1)]) if v0 != v1 else flat(v0)
        loads = {o: 0.0 for o in cp.outputs}
        loads[ps.pin] = ps.load
        ins, outs = cp.inputs, cp.outputs
        save = ([f"v({deck.node(p, ins, outs)})" for p in ins] + [f"i({deck.source(p)})" for p in ins]
                + [f"v({deck.node(ps.pin, ins, outs)})"])
        stop = (stop_conditions(header, deck.node(ps.pin, ins, outs), ps.out_rising, s.edge + s.ramp)
                if ps.setting.stop_at_edge else [])
        return deck.Point(ps.label(ctx.cell), pwl, loads, "tran", s.tstop, ps.setting.tmax, save, stop=stop)

    def measure(self, ctx, ps: ClockSpec, plot) -> dict:
        """Delay and transition of the measured edge, whether the preload had settled and the step was
        fine enough; the capacitance of the clock (both edges) and of the data pins that moved."""
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        s = schedule(header, ps)
        t = plot["time"]
        node = lambda p: f"v({deck.node(p, cp.inputs, cp.outputs)})"   # noqa: E731
        clk, vout = plot[node(ps.related_pin)], plot[node(ps.pin)]
        start = 0.0 if ps.out_rising else vdd
        v_at = float(np.interp(s.edge, t, vout))
        if abs(v_at - start) > SETTLE * vdd:
            raise measure.MeasureError(f"output at {v_at:.3f} V when the measured edge starts: the preload had not "
                                       f"settled it at {start:g} V within {ps.settle:.3g} s")
        t_in = measure.crossing(t, clk, vdd * input_pct(header, ps.input_rising) / 100, ps.input_rising, T0, n=2)
        t_out = measure.crossing(t, vout, vdd * output_pct(header, ps.out_rising) / 100, ps.out_rising, s.edge)
        lo, hi = slew_pcts(header, ps.out_rising)
        tr = measure.transition(t, vout, vdd, ps.out_rising, lo, hi, header.slew_derate_from_library, after=s.edge)
        if not ps.setting.stop_at_edge:   # a full run only (Combinational.measure says why)
            measure.settled_time(t, vout, vdd - start, SETTLE * vdd, after=s.edge)
        edge = edge_time(header, tr, ps.out_rising)
        steps = edge_steps(header, t, vout, ps.out_rising, edge, after=s.edge)
        current = lambda p: -plot[f"i({deck.source(p)})"]   # noqa: E731  (into the pin)
        cin = {f"cin_{ps.related_pin}_{'rise' if ps.input_rising else 'fall'}":
               slew_capacitance(t, clk, current(ps.related_pin), vdd, ps.input_rising, header, s.edge),
               f"cin_{ps.related_pin}_{'fall' if ps.input_rising else 'rise'}":
               slew_capacitance(t, clk, current(ps.related_pin), vdd, not ps.input_rising, header, s.fall)}
        for p in ctx.ff.data:
            if ps.before[p] != ps.after[p]:
                rising = ps.after[p] == 1
                cin[f"cin_{p}_{'rise' if rising else 'fall'}"] = slew_capacitance(
                    t, plot[node(p)], current(p), vdd, rising, header, s.data)
        return {"delay": t_out - t_in, "transition": tr, "out_rising": ps.out_rising, "edge_time": edge,
                "edge_steps": steps, "step_ok": steps >= EDGE_STEPS, **cin}

    def retry(self, ctx, ps: ClockSpec, m: dict | None, error: Exception | None) -> str | None:
        if error is not None:     # no edge, not settled, or the preload too short: longer windows
            ps.settle *= 4
        return super().retry(ctx, ps, m, error)

    def describe(self, ps: ClockSpec) -> dict:
        return {**super().describe(ps), "timing_type": TIMING_TYPE[ps.input_rising],
                "before": json.dumps(ps.before, sort_keys=True), "settle": ps.settle, "d_before": ps.d_before}

    def prepare(self, ctx, specs: list[ClockSpec], simulate, tolerate: bool = False) -> None:
        """Probes at the grid's corners (as combinational) set each point's window and step; the
        preload is given as long to settle as the measured edge's window.  A probe whose preload had
        not settled (ss, the largest load) runs again with 4x the time, PROBE_ATTEMPTS times in all."""
        def settled_probes(probes, name):
            res = simulate(probes, name)
            plots, seconds = list(res.plots), res.seconds
            for attempt in range(1, PROBE_ATTEMPTS):
                again = [k for k, (ps, plot) in enumerate(zip(probes, plots)) if not self._preload_settled(ctx, ps, plot)]
                if not again:
                    break
                for k in again:
                    probes[k].settle *= 4
                rerun = simulate([probes[k] for k in again], f"{name}{attempt + 1}")
                seconds += rerun.seconds
                for k, plot in zip(again, rerun.plots):
                    plots[k] = plot
            return SimpleNamespace(plots=plots, seconds=seconds)
        super().prepare(ctx, specs, settled_probes, tolerate)
        for s in specs:
            s.settle = s.setting.tstop - T0

    def settings_from(self, ctx, specs, rows) -> None:
        """New points of a refined grid: window and step from the grid measured, the preload as long."""
        super().settings_from(ctx, specs, rows)
        for s in specs:
            s.settle = s.setting.tstop - T0

    def _preload_settled(self, ctx, ps: ClockSpec, plot) -> bool:
        vdd = ctx.header.vdd
        t_edge = schedule(ctx.header, ps).edge
        v_at = float(np.interp(t_edge, plot["time"], plot[f"v({deck.node(ps.pin, ctx.ports.inputs, ctx.ports.outputs)})"]))
        return abs(v_at - (0.0 if ps.out_rising else vdd)) <= SETTLE * vdd

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """rising_edge groups (non_unate) from the clock to every output, the ff group, `clock : true`
        and the capacitance of the clock and the data pins (the pin limits are read off the finished
        tables: characterize.cell, model.limits)."""
        arcs, grids = plan.info["arcs"], plan.info["grids"]
        b = ctx.ff
        own = rows[rows.grid == "liberty"]
        cell.ff, cell.sequential = b.ff, "ff"   # as the reader gives it back from our Liberty
        for p in ctx.ports.inputs:
            cell.pins[p].clock = p == b.clock
        for ai, a in enumerate(arcs):
            grid_of = lambda e, a=a: grid_for(grids, a.pin, a.related_pin, TIMING_TYPE[b.rising], e)  # noqa: E731
            cell.pins[a.pin].timing.append(TimingGroup(a.related_pin, "non_unate", TIMING_TYPE[b.rising],
                                                       tables=grid_tables(own[own.arc == ai], grid_of,
                                                                          f"{cell.name} {a.name}")))
        own = rows[shipped_points(rows)]      # the capacitances: on the shipped grid's points
        for p in ctx.ports.inputs:
            edges_ = {}
            for edge in ("rise", "fall"):
                col = f"cin_{p}_{edge}"
                if col not in own or own[col].isna().all():
                    raise CharacterizeError(f"{cell.name}: no {edge} edge of {p} in the clock-to-output points")
                edges_[edge] = float(own.dropna(subset=[col]).groupby("state")[col].median().max())
            pin = cell.pins[p]
            pin.rise_capacitance, pin.fall_capacitance = edges_["rise"], edges_["fall"]
            pin.capacitance = (edges_["rise"] + edges_["fall"]) / 2


KIND = ClockToOutput()
