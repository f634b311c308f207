"""Input pin capacitance by delay equivalence: one fixed driver into the pin against the same driver
into a capacitor of the file's value.

The driver: an ideal linear ramp of DRIVE_RAMP (0-100%) through DRIVE_R.  Into the pin, the cell's
other inputs at a side state that lets the pin move its output (every such state; the pin's figure is
the state whose delay is largest, as the file's value is the worst state's), the output loaded with the
middle load of its first delay table; the delay runs from the source's input threshold to the pin's.
Into a capacitor C the same delay is analytic (a ramp through R into C: rc_delay), with C the file's
rise_capacitance for a rising edge and fall_capacitance for a falling one (else capacitance).  The
figure is (capacitor delay - pin delay) / pin delay in %; a file whose capacitance were x2 is about
+100% off (the driver's delay is nearly all R C).
"""
from __future__ import annotations

import math
from dataclasses import replace

import numpy as np
import pandas as pd
from scipy.optimize import brentq

from . import timing, wave
from .bench import Bench, Point, held, node, ramp_pwl

DRIVE_R = 10e3        # ohms
DRIVE_RAMP = 10e-12   # s, 0-100%
WINDOW = 2e-9         # s after the ramp: several R C of any input pin here (10 kOhm x 20 fF = 0.2 ns)
STEP = 0.2e-12        # s: the maximum step (DRIVE_RAMP / 50)
BOUND_PCT = 5.0


def rc_delay(r: float, c: float, ramp: float, frac: float) -> float:
    """When a capacitor C charged through R from a linear ramp 0 -> 1 (0-100% in `ramp`, from t = 0)
    reaches `frac`, less when the ramp does (frac * ramp)."""
    tau = r * c

    def v(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)
    return brentq(lambda t: v(t) - frac, 0.0, ramp + 50 * tau, xtol=1e-18) - frac * ramp


def plan(bench: Bench) -> list[dict]:
    """A run per (input pin, edge, side state that sensitises it to some output)."""
    model, out = bench.model, []
    for p in bench.inputs:
        pin = model.pins[p]
        caps = pin.edge_capacitances()
        if caps is None:
            continue
        found = []
        for o in bench.outputs:
            for side, _ in timing.sensitising(model, o, p):
                if side not in [f[0] for f in found]:
                    found.append((side, o))
        for side, o in found or [({q: 0 for q in bench.inputs if q != p}, None)]:
            for rising in (True, False):
                out.append({"pin": p, "side": side, "rising": rising, "output": o,
                            "c_file": caps[0 if rising else 1]})
    return out


def _load(bench: Bench, o: str | None) -> float:
    if o is None:
        return 0.0
    t = next((tab for tg in bench.model.pins[o].timing for n, tab in tg.tables.items() if n.startswith("cell_")), None)
    return float(t.index_2[len(t.index_2) // 2]) if t is not None and t.index_2 else 0.0


def check(bench: Bench, stats: dict | None = None) -> pd.DataFrame:
    """A row per (pin, edge): the file's capacitance, the delay into the pin (worst state), into a
    capacitor of the file's value, and the figure in %."""
    stats = stats if stats is not None else {"sessions": 0, "seconds": 0.0}
    runs = plan(bench)
    if not runs:
        return pd.DataFrame()
    b = replace(bench, series={p: DRIVE_R for p in bench.inputs})
    c = b.cond
    pts = []
    for r in runs:
        p = r["pin"]
        v = c.vdd[p]
        pwl = {q: held(v * r["side"][q]) for q in r["side"]}
        pwl[p] = ramp_pwl(0.0 if r["rising"] else v, v if r["rising"] else 0.0, timing.T0, DRIVE_RAMP)
        loads = {o: (_load(b, o) if o == r["output"] else 0.0) for o in b.outputs}
        holds = {o: (1e6, c.vdd[o] / 2) for o in b.tristate}
        pts.append(Point(f"{b.model.name} pincap {p} {'rise' if r['rising'] else 'fall'} {r['side']}", pwl, loads,
                         holds, "tran", timing.T0 + DRIVE_RAMP + WINDOW, STEP))
    res = b.run(pts, "pincap")
    stats["sessions"] += 1
    stats["seconds"] += res.seconds
    meas = []
    for r, plot in zip(runs, res.plots):
        p = r["pin"]
        level = c.in_level(p, r["rising"])
        t = plot["time"]
        try:
            d = (wave.last_crossing(t, plot[f"v({node(p)})"], level, r["rising"], 0.0)
                 - wave.last_crossing(t, plot[f"v(d_{p.lower()})"], level, r["rising"], 0.0))
            meas.append({**r, "d_pin": d, "failure": ""})
        except wave.WaveError as e:
            meas.append({**r, "d_pin": np.nan, "failure": f"{b.model.name} {p}: {e}"})
    df = pd.DataFrame(meas)
    rows = []
    for (p, rising), g in df.groupby(["pin", "rising"], sort=False):
        fails = g.failure[g.failure != ""]
        worst = g.loc[g.d_pin.fillna(np.inf).idxmax()]
        frac = (c.in_level(p, rising) / c.vdd[p]) if rising else 1 - c.in_level(p, rising) / c.vdd[p]
        d_cap = rc_delay(DRIVE_R, float(worst.c_file), DRIVE_RAMP, frac)
        d_pin = float(worst.d_pin) if not len(fails) else np.nan
        err = (d_cap - d_pin) / d_pin * 100 if np.isfinite(d_pin) else np.inf
        rows.append({"cell": b.model.name, "pin": p, "edge": "rise" if rising else "fall",
                     "c_file": float(worst.c_file), "d_pin": d_pin, "d_cap": d_cap, "err_pct": err,
                     "side": str(worst.side), "states": len(g), "failure": fails.iloc[0] if len(fails) else ""})
    return pd.DataFrame(rows)

