"""Input pin capacitance: capacitance, rise_capacitance, fall_capacitance, from the charge the input
source delivers in the combinational sweep's own transients (no points of its own).

The window runs from the start of the input ramp until the output has settled within 1% of its
rail (or the ramp has ended, if later): it holds the gate charge and the Miller charge of the full
output swing, which is what a driver must deliver for one edge.  Per side state the median over
the grid; the Liberty value is the worst (largest) state; `capacitance` is the mean of rise and fall.
"""
from __future__ import annotations

import pandas as pd

from ..characterize.ports import CharacterizeError
from ..model import Cell
from ..sim import deck
from ..wave import measure
from .base import Plan
from .combinational import T0, point_ramp, settle_time
from .pin_capacitance import free_inputs


class Capacitance:
    """The kind: see the module docstring."""
    name = "capacitance"
    on = ("combinational", "three_state")

    def applies(self, ctx) -> bool:
        return bool(ctx.ports.inputs)

    def plan(self, ctx) -> Plan:
        return Plan([])

    def prepare(self, ctx, specs, simulate, tolerate=False) -> None:
        return None

    def stimulus(self, ctx, spec):
        raise CharacterizeError("capacitance runs no points of its own (it measures on combinational)")

    def measure(self, ctx, ps, plot) -> dict:
        """Charge into the related pin over the window, and the capacitance it gives (|Q| / vdd).
        A three-state disable point has no output edge: its window closes when the driver is off."""
        t = plot["time"]
        iin = plot[f"i({deck.source(ps.related_pin)})"]
        if getattr(ps, "mode", None) == "disable":
            from .three_state import driver_off_time
            done = driver_off_time(ps, plot)
        else:
            done = settle_time(ctx, ps, plot)
        t_end = min(max(T0 + point_ramp(ctx.header, ps), done), float(t[-1]))
        q = measure.charge(t, -iin, 0.0, t_end)
        return {"charge": q, "cin": abs(q) / ctx.header.vdd}

    def retry(self, ctx, spec, measured, error):
        return None

    def describe(self, spec) -> dict:
        return {}

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """rise/fall/capacitance of every input, from the combinational rows of our own grid."""
        own = rows[rows.grid == "liberty"]
        free = set(free_inputs(ctx))          # no arc: pin_capacitance measures them
        for p in ctx.ports.inputs:
            sub = own[(own.related_pin == p) & own.cin.notna()] if "cin" in own else own.iloc[0:0]
            if p in free or sub.empty:
                continue      # measured by pin_capacitance, or by the other kind this one observes
            per_state = sub.groupby(["arc", "state", "input_rising"])["cin"].median()
            rise = float(per_state.xs(True, level="input_rising").max())
            fall = float(per_state.xs(False, level="input_rising").max())
            pin = cell.pins[p]
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (rise + fall) / 2, rise, fall


KIND = Capacitance()
