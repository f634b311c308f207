"""three_state_enable and three_state_disable timing groups of a tri-state output (ebufn, einvn, einvp).

An enable arc takes the output from Z to a driven level, a disable arc from a driven level to Z;
their related pin is the input whose edge does it under a side state (the data input held).
timing_sense: negative_unate where the pin enables (disables) on its falling edge, positive_unate
where on its rising edge, as Liberty and the kit write it.

How each is measured (every point on the arc's own index grid, input ramps as for combinational):
- enable: the output held at the opposite rail by a weak pull (R_HOLD, to the rail the output
  leaves) while Z, so the transient starts from a defined level; cell_rise (Z->1) or cell_fall
  (Z->0) from the related pin's input threshold to the output's, rise/fall_transition between the
  slew thresholds, exactly as a combinational arc, and like it halted just past its far slew
  threshold (arcs/combinational.py).  R_HOLD leaves the driven output within 0.2% of its rail: at
  1 Mohm einvn_0's pull-up (about 11 kohm) stopped 20 mV (1.1%) short of 1.8 V and a full run never
  settled within SETTLE (measured); at 10 Mohm, 2 mV (tests/test_three_state.py runs them full).
- disable: the output held by a stiff source (R_DISABLE) HOLD_PCT of the supply away from its driven
  rail, so the driver carries a DC current before the edge; the delay runs from the related pin's
  input threshold to when the current the cell drives into its output pin has fallen to
  DISABLE_FRACTION of that value (the driver is off).  The held output makes it independent of the
  load (the kit's disable tables are flat in load too); cell_rise is the arc leaving a low output
  (0->Z), cell_fall leaving a high one (1->Z).  The output is released, not switched: its
  transitions are the scalar 0 Liberty readers expect (OpenSTA warns of a disable group without).  Measured on ebufn_1: with a 10 kohm pull instead, small loads let the output move
  while the driver turns off and its current falls later (105 ps against 38 ps at large loads).
  Its window is fixed and runs whole: the current falls after the output's last move.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
import pandas as pd

from ..model import Cell, Table, TimingGroup
from ..model import function as fn
from ..sim import deck
from ..wave import measure
from ..wave.stimulus import edge_time, input_pct, output_pct, ramp_for, slew_pcts
from .base import Plan
from ..characterize.grids import grid_for
from .combinational import (EDGE_STEPS, FIRST_STEPS, T0, Combinational, PointSpec, Setting, edge_steps,
                            grid_plan, grid_tables, probe_setting, settle_time)

R_HOLD = 1e7             # ohms: holds a Z output at a rail before an enable edge (module docstring)
R_DISABLE = 1.0          # ohms: holds the output while the driver turns off (a stiff source)
HOLD_PCT = 10.0          # the held output's distance from its driven rail, percent of the supply
DISABLE_FRACTION = 0.1   # the driver is off when its output current has fallen to this part of its DC value
DISABLE_WINDOW = 2e-9    # s after the input edge ends: long enough for any driver here to turn off


@dataclass
class StateArc:
    """One enable or disable arc: output, related pin, mode, sense, and its side states with the
    driven level of each (the level the output leaves or reaches)."""
    pin: str
    related_pin: str
    mode: str                 # "enable" or "disable"
    timing_sense: str
    side_states: list[dict]
    driven: list[int]

    @property
    def timing_type(self) -> str:
        return f"three_state_{self.mode}"

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type}"


@dataclass
class TriSpec(PointSpec):
    """A PointSpec with the mode and the driven level (1 or 0) of its side state."""
    mode: str = "enable"
    driven: int = 1

    def label(self, cell: str) -> str:
        return super().label(cell).replace(" arc ", f" {self.mode} arc ")


def state_arcs(inputs: list[str], output: str, table: dict[int, int]) -> list[StateArc]:
    """Enable and disable arcs from a truth table with Z states (fn.Z)."""
    found: dict = {}
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        for side in fn.states(others):
            lo = table[fn.state_key({**side, pin: 0}, inputs)]
            hi = table[fn.state_key({**side, pin: 1}, inputs)]
            if (lo == fn.Z) == (hi == fn.Z):
                continue
            level = hi if lo == fn.Z else lo
            # the pin's edge that enables: rising when Z at 0, falling when Z at 1
            enable_sense = "positive_unate" if lo == fn.Z else "negative_unate"
            disable_sense = "negative_unate" if lo == fn.Z else "positive_unate"
            for mode, sense in (("enable", enable_sense), ("disable", disable_sense)):
                a = found.setdefault((pin, mode, sense), StateArc(output, pin, mode, sense, [], []))
                a.side_states.append(side)
                a.driven.append(level)
    return list(found.values())


def driver_off_time(ps: TriSpec, plot) -> float:
    """A disable point: when the current the cell drives into its output pin has fallen from its DC
    value before the edge to DISABLE_FRACTION of it."""
    t = plot["time"]
    i = plot[f"i({deck.sense_source(ps.pin)})"]
    i0 = float(np.median(i[t < T0]))
    if abs(i0) < 1e-9:
        raise measure.MeasureError(f"no DC output current before the disable edge ({i0:.3g} A)")
    return measure.crossing(t, i / i0, DISABLE_FRACTION, False, T0)


class ThreeState(Combinational):
    """The kind: see the module docstring (the point's stimulus and its reruns are a combinational
    arc's, with the output held and its current sensed)."""
    name = "three_state"
    on = ()
    timing_types = ("three_state_enable", "three_state_disable")   # StateArc.timing_type of each mode
    groups = ("timing",)

    def applies(self, ctx) -> bool:
        return ctx.ff is None and any(fn.Z in ctx.tables[o].values() for o in ctx.ports.outputs)

    def plan(self, ctx) -> Plan:
        arcs = [a for o in ctx.ports.outputs for a in state_arcs(ctx.ports.inputs, o, ctx.tables[o])]
        return grid_plan(ctx, arcs, self.specs_of, "three-state", self)

    def grid_keys(self, arc) -> list:
        """One grid per output edge of each enable and each disable group."""
        return [(arc.pin, arc.related_pin, arc.timing_type, edge) for edge in (True, False)]

    def row_key(self, plan: Plan, row) -> tuple:
        a = plan.info["arcs"][int(row.arc)]
        return (a.pin, a.related_pin, a.timing_type, bool(row.out_rising))

    def quantities(self, key) -> tuple:
        return ("delay",) if key[2] == "three_state_disable" else ("delay", "transition")

    def per_state(self, plan: Plan, rows) -> bool:
        return False     # one group per arc, its worst state (build)

    def specs_of(self, ctx, arcs, grids, grid_name) -> list[TriSpec]:
        """The points of every enable and disable arc, each on the grid of the output edge it makes
        (enable: to its driven level; disable: leaving it)."""
        specs = []
        for ai, a in enumerate(arcs):
            # the related pin's edge: enable on the sense's edge, disable on the other
            rising = (a.timing_sense == "positive_unate")
            for si, (side, level) in enumerate(zip(a.side_states, a.driven)):
                g = grid_for(grids, a.pin, a.related_pin, a.timing_type, bool(level) == (a.mode == "enable"))
                if g is None:
                    continue
                for i, slew in enumerate(g.slews):
                    r = ramp_for(ctx.header, slew, rising)
                    for j, load in enumerate(g.loads):
                        specs.append(TriSpec(ai, si, a.related_pin, a.pin, a.timing_sense, a.timing_sense, side,
                                             rising, i, j, slew, load, probe_setting(r), grid_name,
                                             mode=a.mode, driven=level))
        return specs

    def stimulus(self, ctx, ps: TriSpec) -> deck.Point:
        """The combinational point (ramp on the related pin, side inputs held, load), with the output
        held for the mode (see the module docstring) and the cell's output current saved."""
        pt = super().stimulus(ctx, ps)
        vdd = ctx.header.vdd
        if ps.mode == "enable":       # held at the rail the output starts from
            level, r = (0.0 if ps.driven else vdd), R_HOLD
        else:                         # held near its driven rail
            level, r = (vdd * (1 - HOLD_PCT / 100) if ps.driven else vdd * HOLD_PCT / 100), R_DISABLE
        pt.pull = {o: level for o in ctx.ports.outputs}
        pt.pull_r = {o: r for o in ctx.ports.outputs}
        pt.save.append(f"i({deck.sense_source(ps.pin)})")
        return pt

    def fixtures(self, ctx) -> dict:
        """The deck's pull resistors on the outputs (set per point) and the sensed outputs."""
        return {"pulls": {o: R_HOLD for o in ctx.ports.outputs}, "sense": list(ctx.ports.outputs)}

    def measure(self, ctx, ps: TriSpec, plot) -> dict:
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        t = plot["time"]
        vin = plot[f"v({deck.node(ps.related_pin, cp.inputs, cp.outputs)})"]
        vout = plot[f"v({deck.node(ps.pin, cp.inputs, cp.outputs)})"]
        t_in = measure.crossing(t, vin, vdd * input_pct(header, ps.input_rising) / 100, ps.input_rising, T0)
        if ps.mode == "enable":
            out_rising = bool(ps.driven)
            lo, hi = slew_pcts(header, out_rising)
            d = measure.delay(t, vin, vout, vdd, ps.input_rising, out_rising, input_pct(header, ps.input_rising),
                              output_pct(header, out_rising), after=T0)
            tr = measure.transition(t, vout, vdd, out_rising, lo, hi, header.slew_derate_from_library, after=T0)
            # settled only where the transient ran whole (Combinational.measure says why)
            settled = {} if ps.setting.stop_at_edge else {"t_settle": settle_time(ctx, ps, plot)}
            edge = edge_time(header, tr, out_rising)
            steps = edge_steps(header, t, vout, out_rising, edge)
            return {"delay": d, "transition": tr, "out_rising": out_rising, "edge_time": edge, **settled,
                    "edge_steps": steps, "step_ok": steps >= EDGE_STEPS}
        # "rise" leaves a low output (0 -> Z), "fall" a high one (1 -> Z)
        return {"delay": driver_off_time(ps, plot) - t_in, "transition": np.nan, "out_rising": not bool(ps.driven),
                "edge_time": np.nan, "step_ok": True}

    def describe(self, ps: TriSpec) -> dict:
        return {**super().describe(ps), "mode": ps.mode, "driven": ps.driven}

    def prepare(self, ctx, specs, simulate, tolerate: bool = False) -> None:
        """Windows and steps: enable points from probes at the grid's corners (as combinational);
        disable points a fixed window after the edge with a step of the ramp's."""
        self._disable_settings(ctx, specs)
        enable = [s for s in specs if s.mode == "enable"]
        if enable:   # as a combinational arc: probes at the grid's corners, bilinear estimates
            super().prepare(ctx, enable, simulate, tolerate)

    def settings_from(self, ctx, specs, rows) -> None:
        """New points of a refined grid: disable points as always, enable points from the grid measured."""
        self._disable_settings(ctx, specs)
        enable = [s for s in specs if s.mode == "enable"]
        if enable:
            super().settings_from(ctx, enable, rows)

    @staticmethod
    def _disable_settings(ctx, specs) -> None:
        for s in specs:
            if s.mode == "disable":
                full = ramp_for(ctx.header, s.slew, s.input_rising)
                s.setting = Setting(T0 + full + DISABLE_WINDOW, min(full / FIRST_STEPS, 2e-12))

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """One group per arc: enable groups with cell_rise/cell_fall and transitions, disable groups
        with cell_rise/cell_fall, each table on its own refined grid."""
        arcs, grids = plan.info["arcs"], plan.info["grids"]
        own = rows[rows.grid == "liberty"]
        for ai, a in enumerate(arcs):
            grid_of = lambda e, a=a: grid_for(grids, a.pin, a.related_pin, a.timing_type, e)  # noqa: E731
            quantities = ("delay",) if a.mode == "disable" else ("delay", "transition")
            tables = grid_tables(own[own.arc == ai], grid_of, f"{cell.name} {a.name}", quantities)
            if a.mode == "disable":
                tables.update({t.replace("cell_", "") + "_transition": Table("scalar", [], [], [[0.0]])
                               for t in list(tables)})
            cell.pins[a.pin].timing.append(TimingGroup(a.related_pin, a.timing_sense, a.timing_type, tables=tables,
                                                       side_states=a.side_states))


KIND = ThreeState()
