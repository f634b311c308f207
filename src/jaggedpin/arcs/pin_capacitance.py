"""Capacitance of pins that no timing arc carries the charge of: an input no output depends on (an
antenna diode's DIODE, a bleeder's SHORT), and a tri-state output in its Z state (the load a disabled
driver adds to the net it shares).  Each gets its own rise and fall ramp, and the charge the source
delivers until the pin has settled.

The ramp's transition is RAMP_SLEW (a passive pin's charge does not depend on it: the window
closes after the pin has settled); rise_capacitance and fall_capacitance are |Q| / vdd of each
edge, `capacitance` their mean, as for pins with arcs (arcs/capacitance.py).  A Z output is driven
by the ramp in place of its load (the session's `driven` fixture, characterize.runner.simulate),
under every input state in which it is Z, the largest state per edge (as input pins' states), and
takes the charge between its slew thresholds over that swing (the window of input pins with arcs,
arcs/capacitance.py; column cin_slew, the whole swing's beside it, cin_full).  Measured (ebufn_2 rc,
hd tt): a disabled driver on a net loads the driver that switches it by 2.2-6.0 fF by its own data
input's state and the edge (the linear capacitor with the same delay); slew window rise 4.65, fall
4.93 fF (worst state), whole swing 5.47, 4.87: the slew window's worst miss over both states is the
smaller (README, "The tri-state load index").
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field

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
    side: dict = field(default_factory=dict)   # a Z output's: the input state that disables it

    def label(self, cell: str) -> str:
        state = f" [{','.join(f'{p}={v}' for p, v in self.side.items())}]" if self.side else ""
        return f"{cell} pin {self.pin}{state} capacitance, {'rise' if self.rising else 'fall'}"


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


def disabled_states(ctx) -> dict[str, list[dict]]:
    """Per tri-state output, the input states in which it is Z (the DC truth table's fn.Z)."""
    if ctx.ff is not None:
        return {}
    ins = ctx.ports.inputs
    return {o: [s for s in fn.states(ins) if ctx.tables[o][fn.state_key(s, ins)] == fn.Z]
            for o in ctx.ports.outputs if fn.Z in ctx.tables.get(o, {}).values()}


def driven_ports(ctx) -> tuple[list[str], list[str]]:
    """The deck's inputs and outputs of this kind's sessions: a Z output is driven as an input is."""
    driven = list(disabled_states(ctx))
    return ctx.ports.inputs + driven, [o for o in ctx.ports.outputs if o not in driven]


class PinCapacitance:
    """The kind: see the module docstring."""
    name = "pin_capacitance"
    on = ()
    timing_types = ()
    groups = ()   # pin attributes only

    def applies(self, ctx) -> bool:
        return bool(free_inputs(ctx) or disabled_states(ctx))

    def plan(self, ctx) -> Plan:
        full = ramp_for(ctx.header, RAMP_SLEW, True)
        tstop, tmax = T0 + full + SETTLE_AFTER, full / SEGMENTS
        specs = [PinSpec(p, r, tstop, tmax) for p in free_inputs(ctx) for r in (True, False)]
        specs += [PinSpec(o, r, tstop, tmax, side) for o, states in disabled_states(ctx).items()
                  for side in states for r in (True, False)]
        return Plan(specs)

    def fixtures(self, ctx) -> dict:
        """Z outputs are driven by a source of their own (characterize.runner.simulate)."""
        return {"driven": list(disabled_states(ctx))}

    def prepare(self, ctx, specs, simulate, tolerate=False) -> None:
        return None

    def stimulus(self, ctx, ps: PinSpec) -> deck.Point:
        vdd = ctx.header.vdd
        ins, outs = driven_ports(ctx)
        v0, v1 = (0.0, vdd) if ps.rising else (vdd, 0.0)
        pwl = {p: flat(vdd * ps.side.get(p, 0)) for p in ins}
        pwl[ps.pin] = ramp(v0, v1, T0, ramp_for(ctx.header, RAMP_SLEW, ps.rising), SEGMENTS)
        save = [f"v({deck.node(ps.pin, ins, outs)})", f"i({deck.source(ps.pin)})"]
        return deck.Point(ps.label(ctx.cell), pwl, {o: 0.0 for o in outs}, "tran", ps.tstop, ps.tmax, save)

    def measure(self, ctx, ps: PinSpec, plot) -> dict:
        from .capacitance import slew_capacitance      # capacitance imports this module
        ins, outs = driven_ports(ctx)
        t = plot["time"]
        i_in = -plot[f"i({deck.source(ps.pin)})"]      # into the pin
        q = measure.charge(t, i_in, 0.0, float(t[-1]))
        slew = slew_capacitance(t, plot[f"v({deck.node(ps.pin, ins, outs)})"], i_in, ctx.header.vdd, ps.rising,
                                ctx.header, 0.0)
        full = abs(q) / ctx.header.vdd
        return {"charge": q, "cin_full": full, "cin_slew": slew, "cin": slew if ps.side else full}

    def retry(self, ctx, spec, measured, error):
        return None if error is None else str(error)

    def describe(self, ps: PinSpec) -> dict:
        return {"related_pin": ps.pin, "input_rising": ps.rising, "side": json.dumps(ps.side, sort_keys=True),
                "tmax": ps.tmax, "tstop": ps.tstop}

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        for p in free_inputs(ctx):
            sub = rows[rows.related_pin == p]
            if len(sub) != 2:
                raise CharacterizeError(f"{cell.name}: pin {p} has {len(sub)} capacitance points, expected 2")
            rise = float(sub[sub.input_rising].cin.iloc[0])
            fall = float(sub[~sub.input_rising].cin.iloc[0])
            pin = cell.pins[p]
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (rise + fall) / 2, rise, fall
        for o, states in disabled_states(ctx).items():
            sub = rows[rows.related_pin == o]
            if len(sub) != 2 * len(states) or set(sub.input_rising) != {True, False}:
                raise CharacterizeError(f"{cell.name}: output {o} has {len(sub)} Z-state capacitance points, "
                                        f"expected {2 * len(states)} (rise and fall under {len(states)} states)")
            rise = float(sub[sub.input_rising.astype(bool)].cin.max())
            fall = float(sub[~sub.input_rising.astype(bool)].cin.max())
            pin = cell.pins[o]
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (rise + fall) / 2, rise, fall


KIND = PinCapacitance()
