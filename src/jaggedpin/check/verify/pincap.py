"""Input pin capacitance by delay equivalence: one fixed driver into the pin against the same driver
into a capacitor of the file's value.

The driver: the library's own smallest inverter, DRIVER (the kit's plain netlist of <library>__inv_1,
whatever netlist kind is under test), its input an ideal linear ramp of DRIVE_RAMP (0-100%) from the
source d_<pin>.  A twin of it on the same source drives a capacitor C: the file's rise_capacitance for
the pin's rising edge, fall_capacitance for its falling one (else capacitance).  Every input of the cell
sits behind such a driver, the others held at a side state that lets the pin move an output (every such
state; the pin's figure is the state whose delay is largest, as the file's value is the worst state's),
the output loaded with the middle load of its first delay table.  A delay runs from the source's
crossing of the driver's input threshold to the pin's (or the capacitor's) crossing of the pin's input
threshold, all from the file's own header.  The figure is (capacitor delay - pin delay) / pin delay
in %: a capacitance x2 in the file makes it about +60% (inv_1's delay into a pin is mostly its load's).

Why a library cell and not a resistor: an ideal ramp through a resistor charges the pin along an RC
exponential no cell output has (with 10 kOhm from a 10 ps ramp, the stage's first driver, buf_1 rc's A
rise was +30.5%; with inv_4 driving, +3.65%; 2026-12-18).  The smallest inverter is the library's
driver whose delay depends most on its load, so the check is the strictest a cell of the library makes.
Its figures on make's cells, ours and the kit's: README, the list of what the verification stage writes.
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd

from ... import kit
from ...netlist import spicefile
from ...netlist.plain import plain_netlist
from . import timing, wave
from .bench import Bench, Driver, Point, VerifyError, held, node, ramp_pwl, ref, simulate
from ...files import write_atomic

DRIVER = "inv_1"
DRIVER_IN, DRIVER_OUT = "A", "Y"
DRIVE_RAMP = 10e-12   # s, 0-100% of the driver's input ramp
WINDOW = 1e-9         # s after the ramp: inv_1 into the largest pin here (about 10 fF) settles in well under it
STEP = 0.2e-12        # s: the maximum step (DRIVE_RAMP / 50)
BOUND_PCT = 5.0
# the driver's twins, each into a capacitor: the file's value, the kit's shipped value (for comparison),
# and half the file's (with the first, the capacitance whose delay equals the pin's: c_eq, linear between)
TWINS = 3
FILE, KIT, HALF = range(TWINS)


def driver(bench: Bench) -> Driver:
    """The DRIVER cell of the bench's library, its kit netlist written into the bench's folder."""
    lib = bench.model.name.split("__")[0]
    name = f"{lib}__{DRIVER}"
    text = plain_netlist(name, lib)
    sub = spicefile.parse(text, name)
    if DRIVER_IN not in sub.ports or DRIVER_OUT not in sub.ports:
        raise VerifyError(f"driver {name}: the kit's netlist has no port {DRIVER_IN} or {DRIVER_OUT} ({sub.ports})")
    path = Path(bench.workdir) / f"{name}.driver.spice"
    write_atomic(path, text)
    return Driver(name, path, list(sub.ports), DRIVER_IN, DRIVER_OUT, True, {d.model for d in sub.devices}, TWINS)


def kit_capacitances(bench: Bench) -> dict[str, tuple[float, float]]:
    """pin -> (rise, fall) capacitance of the kit's shipped Liberty at the bench's corner, for comparison
    only (none where the kit ships no such cell or corner)."""
    lib = bench.model.name.split("__")[0]
    try:
        shipped = kit.shipped_cell(bench.model.name, lib, bench.corner)
    except (kit.KitError, OSError):
        return {}
    return {p: caps for p, pin in shipped.pins.items() if (caps := pin.edge_capacitances()) is not None}


def c_equivalent(c: float, d_c: float, d_half: float, d_pin: float) -> float:
    """The capacitance whose delay through the driver equals the pin's, linear in C through the
    twins' (c / 2, d_half) and (c, d_c)."""
    slope = (d_c - d_half) / (c / 2)
    return c + (d_pin - d_c) / slope if slope > 0 else np.nan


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
    drv = driver(bench)
    b = replace(bench, driver=drv)
    c = b.cond
    shipped = kit_capacitances(b)
    for r in runs:
        caps = shipped.get(r["pin"])
        r["c_kit"] = caps[0 if r["rising"] else 1] if caps else np.nan

    def source(p: str, level: float) -> float:
        """The source's voltage that puts `level` (0 or vdd) on the pin through the driver."""
        return c.vdd[p] - level if drv.inverting else level

    # a held pin's twins drive its own file capacitance (a twin into no capacitor at all stalled
    # ngspice's step on nand4_1 rc: "Timestep too small" once the edges were over)
    idle = {q: max(model_caps) for q in bench.inputs if (model_caps := bench.model.pins[q].edge_capacitances())}
    pts = []
    for r in runs:
        p = r["pin"]
        v = c.vdd[p]
        pwl = {q: held(source(q, c.vdd[q] * r["side"][q])) for q in r["side"]}
        start, end = (0.0, v) if r["rising"] else (v, 0.0)
        pwl[p] = ramp_pwl(source(p, start), source(p, end), timing.T0, DRIVE_RAMP)
        loads = {o: (_load(b, o) if o == r["output"] else 0.0) for o in b.outputs}
        holds = {o: (1e6, c.vdd[o] / 2) for o in b.tristate}
        refs = {q: (idle.get(q, r["c_file"]),) * TWINS for q in r["side"]}
        refs[p] = (r["c_file"], r["c_file"] if np.isnan(r["c_kit"]) else r["c_kit"], r["c_file"] / 2)
        pts.append(Point(f"{b.model.name} pincap {p} {'rise' if r['rising'] else 'fall'} {r['side']}", pwl, loads,
                         holds, "tran", timing.T0 + DRIVE_RAMP + WINDOW, STEP, refs=refs))
    meas = []
    for r, plot in zip(runs, simulate(b, pts, "pincap", stats)):
        p, rising = r["pin"], r["rising"]
        src_rising = rising != drv.inverting
        level = c.in_level(p, rising)
        if isinstance(plot, Exception):
            meas.append({**r, "d_pin": np.nan, "d_cap": np.nan, "d_kit": np.nan, "d_half": np.nan,
                         "failure": f"{b.model.name} {p}: {plot}"})
            continue
        t = plot["time"]
        try:
            t_src = wave.last_crossing(t, plot[f"v(d_{p.lower()})"], c.in_level(p, src_rising), src_rising, 0.0)
            d_pin = wave.last_crossing(t, plot[f"v({node(p)})"], level, rising, 0.0) - t_src
            d = [wave.last_crossing(t, plot[f"v({ref(p, k)})"], level, rising, 0.0) - t_src
                 if k != KIT or np.isfinite(r["c_kit"]) else np.nan for k in range(TWINS)]
            meas.append({**r, "d_pin": d_pin, "d_cap": d[FILE], "d_kit": d[KIT], "d_half": d[HALF], "failure": ""})
        except wave.WaveError as e:
            meas.append({**r, "d_pin": np.nan, "d_cap": np.nan, "d_kit": np.nan, "d_half": np.nan,
                         "failure": f"{b.model.name} {p}: {e}"})
    df = pd.DataFrame(meas)
    rows = []
    for (p, rising), g in df.groupby(["pin", "rising"], sort=False):
        fails = g.failure[g.failure != ""]
        worst = g.loc[g.d_pin.fillna(np.inf).idxmax()]
        ok = not len(fails)
        d_pin = float(worst.d_pin) if ok else np.nan
        d_cap = float(worst.d_cap) if ok else np.nan
        err = (d_cap - d_pin) / d_pin * 100 if ok and d_pin > 0 else np.inf
        c_file = float(worst.c_file)
        rows.append({"cell": b.model.name, "pin": p, "edge": "rise" if rising else "fall",
                     "c_file": c_file, "d_pin": d_pin, "d_cap": d_cap, "err_pct": err,
                     "c_eq": c_equivalent(c_file, d_cap, float(worst.d_half), d_pin) if ok else np.nan,
                     "c_kit": float(worst.c_kit), "kit_err_pct": (float(worst.d_kit) - d_pin) / d_pin * 100 if ok else np.nan,
                     "side": str(worst.side), "states": len(g), "driver": drv.name,
                     "failure": fails.iloc[0] if len(fails) else ""})
    return pd.DataFrame(rows)
