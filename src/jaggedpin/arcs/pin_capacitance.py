"""Capacitance of input pins that no output depends on (an antenna diode's DIODE, a bleeder's SHORT):
no timing arc carries their charge, so each gets its own rise and fall ramp and the charge the
source delivers until the pin has settled.

The ramp's transition is RAMP_SLEW (a passive pin's charge does not depend on it: the window
closes after the pin has settled); rise_capacitance and fall_capacitance are |Q| / vdd of each
edge, `capacitance` their mean, as for pins with arcs (arcs/capacitance.py).
"""
from __future__ import annotations

from dataclasses import dataclass

import pandas as pd

from ..characterize.ports import CharacterizeError
from ..model import Cell
from ..model import function as fn
from ..sim import deck
from ..wave import measure
from ..wave.stimulus import flat, ramp, ramp_for
from .base import Plan

T0 = 20e-12
RAMP_SLEW = 100e-12     # s, Liberty transition of the ramp (the charge is read after the pin settles)
SEGMENTS = 25           # the ramp written as this many breakpoints
SETTLE_AFTER = 1e-9     # s after the ramp ends: the window's end (the pin follows an ideal source)


@dataclass
class PinSpec:
    pin: str
    rising: bool
    tstop: float
    tmax: float

    def label(self, cell: str) -> str:
        return f"{cell} pin {self.pin} capacitance, input {'rise' if self.rising else 'fall'}"


def free_inputs(ctx) -> list[str]:
    """Inputs no output's truth table depends on (all of them when the cell has no output; none of a
    flip-flop's: its clock-to-output points measure them)."""
    if ctx.ff is not None:
        return []
    ins = ctx.ports.inputs
    out = []
    for p in ins:
        others = [q for q in ins if q != p]
        depends = any(ctx.tables[o][fn.state_key({**s, p: 0}, ins)] != ctx.tables[o][fn.state_key({**s, p: 1}, ins)]
                      for o in ctx.ports.outputs for s in fn.states(others))
        if not depends:
            out.append(p)
    return out


class PinCapacitance:
    """The kind: see the module docstring."""
    name = "pin_capacitance"
    on = ()
    timing_types = ()
    groups = ()   # pin attributes only

    def applies(self, ctx) -> bool:
        return bool(free_inputs(ctx))

    def plan(self, ctx) -> Plan:
        full = ramp_for(ctx.header, RAMP_SLEW, True)
        specs = [PinSpec(p, r, T0 + full + SETTLE_AFTER, full / SEGMENTS) for p in free_inputs(ctx) for r in (True, False)]
        return Plan(specs)

    def prepare(self, ctx, specs, simulate, tolerate=False) -> None:
        return None

    def stimulus(self, ctx, ps: PinSpec) -> deck.Point:
        vdd, cp = ctx.header.vdd, ctx.ports
        v0, v1 = (0.0, vdd) if ps.rising else (vdd, 0.0)
        pwl = {p: flat(0.0) for p in cp.inputs}
        pwl[ps.pin] = ramp(v0, v1, T0, ramp_for(ctx.header, RAMP_SLEW, ps.rising), SEGMENTS)
        save = [f"v({deck.node(ps.pin, cp.inputs, cp.outputs)})", f"i({deck.source(ps.pin)})"]
        return deck.Point(ps.label(ctx.cell), pwl, {o: 0.0 for o in cp.outputs}, "tran", ps.tstop, ps.tmax, save)

    def measure(self, ctx, ps: PinSpec, plot) -> dict:
        t = plot["time"]
        q = measure.charge(t, -plot[f"i({deck.source(ps.pin)})"], 0.0, float(t[-1]))
        return {"charge": q, "cin": abs(q) / ctx.header.vdd}

    def retry(self, ctx, spec, measured, error):
        return None if error is None else str(error)

    def describe(self, ps: PinSpec) -> dict:
        return {"related_pin": ps.pin, "input_rising": ps.rising, "tmax": ps.tmax, "tstop": ps.tstop}

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        for p in free_inputs(ctx):
            sub = rows[rows.related_pin == p]
            if len(sub) != 2:
                raise CharacterizeError(f"{cell.name}: pin {p} has {len(sub)} capacitance points, expected 2")
            rise = float(sub[sub.input_rising].cin.iloc[0])
            fall = float(sub[~sub.input_rising].cin.iloc[0])
            pin = cell.pins[p]
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (rise + fall) / 2, rise, fall


KIND = PinCapacitance()
