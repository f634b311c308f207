"""Input pin capacitance: capacitance, rise_capacitance, fall_capacitance, from the charge the input
source delivers in the combinational sweep's own transients (no points of its own).

Every transient gives one capacitance per charge window (WINDOWS, a column cin_<window> of the points);
the Liberty takes WINDOW's (the `cin` column): per side state the median over the grid, the worst
(largest) state; `capacitance` is the mean of rise and fall.  SETTLE_WINDOW needs the output settled,
which a transient that halts at its last crossing (the sweep's, arcs/combinational.py) never shows:
it is measured only where the transient ran to its stop time (studies/path's input_cap).

WINDOW is "slew": the charge between the input's slew thresholds over that swing, the part of the edge
on which a driver's transition is measured.  Chosen by what STA needs (reports/pincap.md, hd tt, rc,
eleven cells, 40 random chains x rise/fall, OpenSTA against whole-path ngspice, check.chains): slew
3.4% median |error| against the shipped pin capacitances, chains mean -1.1%, median |error| 2.6%,
worst -8.3%; the window before it (to the output settled: the Miller charge of the whole output swing)
+12.9%, chains +3.5% / 3.7% / +11.3%; out50 4.7%, -1.0 / 2.7 / -9.2%; ramp 1.9%, -2.4 / 3.2 / -9.8%;
half 1.9%, -4.7 / 4.7 / -11.6%; the shipped values in our Liberty -3.4 / 3.5 / -11.1%.  No single
value meets 5% worst: a gate's charge is not a constant capacitance (GAPS.md, chains/...).
"""
from __future__ import annotations

import numpy as np
import pandas as pd

from ..characterize.ports import CharacterizeError
from ..model import Cell, Header
from ..sim import deck
from ..wave import measure
from ..wave.stimulus import input_pct, output_pct, slew_pcts
from .base import Plan
from .combinational import T0, out_rises, point_ramp, settle_time
from .pin_capacitance import free_inputs

# The charge windows, each |Q| over the input's voltage swing inside the window:
#   settle  input ramp start -> output settled within 1% (or the ramp's end, if later): gate and Miller
#           charge of the whole output swing
#   out50   input ramp start -> the output's threshold crossing (or the ramp's end, if later)
#   ramp    input ramp start -> its end (CharLib's charge_integration window)
#   half    input ramp start -> the input's own threshold crossing (input_threshold_pct): the charge a
#           driver has delivered when its output crosses the delay threshold, over that swing
#   slew    between the input's slew thresholds (slew_lower/upper_threshold_pct): the charge a driver
#           delivers while its transition is measured, over that swing
WINDOWS = ("out50", "ramp", "half", "slew")   # every transient of the sweep
SETTLE_WINDOW = "settle"                       # a transient run to its stop time only
WINDOW = "slew"


def slew_capacitance(t, v_in, i_in, vdd: float, rising: bool, header: Header, after: float) -> float:
    """Capacitance (F) of one input edge in the `slew` window: |charge into the pin| between its slew
    thresholds over the swing between them, for the pin's first edge of that direction after `after`."""
    lo, hi = (vdd * p / 100 for p in slew_pcts(header, rising))
    first, second = (lo, hi) if rising else (hi, lo)
    t_a = measure.crossing(t, v_in, first, rising, after)
    t_b = measure.crossing(t, v_in, second, rising, t_a)
    return abs(measure.charge(t, i_in, t_a, t_b)) / (hi - lo)


def window_capacitances(t, v_in, i_in, vdd: float, rising: bool, header: Header, ramp_end: float,
                        out_cross: float, out_done: float | None = None) -> dict[str, float]:
    """Capacitance (F) per window (WINDOWS) of one input edge: t, the input voltage and the current
    into the pin (A) from the edge's start at T0; ramp_end, out_cross and out_done are the ramp's
    end, the output's threshold crossing and when the output has settled (s); SETTLE_WINDOW's too
    where out_done is given.  Pure NumPy."""
    t = np.asarray(t, float)
    v_in = np.asarray(v_in, float)

    def cap(t0: float, t1: float) -> float:
        t1 = min(t1, float(t[-1]))
        dv = abs(float(np.interp(t1, t, v_in)) - float(np.interp(t0, t, v_in)))
        if dv < 1e-3 * vdd:
            raise measure.MeasureError(f"charge window [{t0:.4g}, {t1:.4g}] s: the input moves {dv:.3g} V")
        return abs(measure.charge(t, i_in, t0, t1)) / dv

    t_half = measure.crossing(t, v_in, vdd * input_pct(header, rising) / 100, rising, T0)
    caps = {"out50": cap(T0, max(ramp_end, out_cross)), "ramp": cap(T0, ramp_end), "half": cap(T0, t_half),
            "slew": slew_capacitance(t, v_in, i_in, vdd, rising, header, T0)}
    if out_done is not None:
        caps[SETTLE_WINDOW] = cap(T0, max(ramp_end, out_done))
    return caps


def pin_capacitances(rows: pd.DataFrame, column: str = "cin") -> dict[str, tuple[float, float]]:
    """{pin: (rise, fall)} from the rows of the shipped grid's points (the points every run of a cell
    has, however its index is refined): per (arc, side state, input edge) the median of `column` over
    them, the largest state per edge."""
    own = rows[shipped_points(rows) & rows[column].notna()] if column in rows else rows.iloc[0:0]
    out = {}
    for p, sub in own.groupby("related_pin"):
        per_state = sub.groupby(["arc", "state", "input_rising"])[column].median()
        edges = set(per_state.index.get_level_values("input_rising"))
        if edges != {True, False}:
            raise CharacterizeError(f"pin {p}: {column} measured on input edges {sorted(edges)} only")
        out[str(p)] = (float(per_state.xs(True, level="input_rising").max()),
                       float(per_state.xs(False, level="input_rising").max()))
    return out


def shipped_points(rows: pd.DataFrame) -> pd.Series:
    """The rows of table points on the corner's shipped index (rows written before the index was
    refined per table have no `on_shipped`: all their table points)."""
    own = rows.grid == "liberty"
    return own & rows.on_shipped.astype(bool) if "on_shipped" in rows else own


class Capacitance:
    """The kind: see the module docstring."""
    name = "capacitance"
    on = ("combinational", "three_state")
    timing_types = ()
    groups = ()   # pin attributes only (capacitance, rise_capacitance, fall_capacitance)

    def applies(self, ctx) -> bool:
        return bool(ctx.ports.inputs) and ctx.ff is None

    def plan(self, ctx) -> Plan:
        return Plan([])

    def prepare(self, ctx, specs, simulate, tolerate=False) -> None:
        return None

    def stimulus(self, ctx, spec):
        raise CharacterizeError("capacitance runs no points of its own (it measures on combinational)")

    def measure(self, ctx, ps, plot) -> dict:
        """Capacitance of the related pin per charge window (cin_<window>), and `cin`, WINDOW's;
        cin_settle only on a transient run to its stop time (a halted one has not settled).  A
        three-state disable point has no output edge: its output windows close when the driver is off."""
        header, cp = ctx.header, ctx.ports
        t = plot["time"]
        vin = plot[f"v({deck.node(ps.related_pin, cp.inputs, cp.outputs)})"]
        iin = -plot[f"i({deck.source(ps.related_pin)})"]       # into the pin
        ramp_end = T0 + point_ramp(header, ps)
        if getattr(ps, "mode", None) == "disable":
            from .three_state import driver_off_time
            out_cross = out_done = driver_off_time(ps, plot)
        else:
            vout = plot[f"v({deck.node(ps.pin, cp.inputs, cp.outputs)})"]
            out_rising = out_rises(ps)
            out_cross = measure.crossing(t, vout, header.vdd * output_pct(header, out_rising) / 100, out_rising, T0)
            out_done = None if ps.setting.stop_at_edge else settle_time(ctx, ps, plot)
        caps = window_capacitances(t, vin, iin, header.vdd, ps.input_rising, header, ramp_end, out_cross, out_done)
        return {**{f"cin_{w}": c for w, c in caps.items()}, "cin": caps[WINDOW]}

    def retry(self, ctx, spec, measured, error):
        return None

    def describe(self, spec) -> dict:
        return {}

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """rise/fall/capacitance of every input, from the combinational rows of our own grid."""
        free = set(free_inputs(ctx))          # no arc: pin_capacitance measures them
        for p, (rise, fall) in pin_capacitances(rows).items():
            if p in free or p not in ctx.ports.inputs:
                continue      # measured by pin_capacitance
            pin = cell.pins[p]
            pin.capacitance, pin.rise_capacitance, pin.fall_capacitance = (rise + fall) / 2, rise, fall


KIND = Capacitance()
