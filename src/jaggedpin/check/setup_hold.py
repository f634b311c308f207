"""A flip-flop's setup_rising and hold_rising tables played back against direct runs, at points no
table or probe saw.

At each off-grid (clock slew, data slew) of a table (`judged`: the geometric midpoints of the table's
own index intervals, as check.playback picks them for delay tables, first and last interval among
them; each table carries the index its refinement left, arcs.constraint.refine_tables, so the points
move with it; its probes sit at the intervals' log thirds, never there), the file's value L
(interpolated as OpenSTA does) is run in ngspice with the data moved to L - TOLERANCE and
L + TOLERANCE: the first must fail the criterion and the second pass it (arcs.constraint: push-out of
the clock-to-output delay over its reference at most PUSH_OUT_PCT, the output keeping the captured
level).  The boundary is then narrowed by bisection to RESOLUTION inside whichever bracket the two
runs give (the search's whole span, arcs.constraint.ends, when they do not bracket it), and the row
holds ngspice's boundary B (the final bracket's midpoint) and L - B in ps: |L - B| under TOLERANCE is
the +-5 ps test passing (both runs are among the bracket's, so B lies on the side of each that its run
shows).  The runs use the constraint kind's own stimulus and measurement (arcs.constraint), so this is
a check of the tables and their interpolation, not an independent simulation.
"""
from __future__ import annotations

import dataclasses

import numpy as np
import pandas as pd

from ..arcs import constraint as kind
from ..characterize.runner import simulate as run_session
from ..wave.search import Levels

TOLERANCE = 5e-12        # s: the specification's +-5 ps
POINTS = 3               # off-grid values per axis (intervals spread as check.playback.spread): 9 per table at most
RESOLUTION = 1e-12       # s: ngspice's boundary to within this
ROUNDS = 14
GROUPS = kind.GROUPS


def constraint_groups(model) -> list[tuple[str, object]]:
    """(data pin, group) of every setup_rising / hold_rising group of a model."""
    return [(p, tg) for p, pin in model.pins.items() for tg in pin.timing if tg.timing_type in GROUPS]


def judged(index, midpoints, spread, pick=None) -> list[float]:
    """The values of one axis of a table the gate judges: geometric midpoints of the table's own index
    intervals (check.playback.midpoints), POINTS of them spread with the first and the last interval
    among them (check.playback.spread), or the intervals `pick` names by index."""
    return midpoints(index, pick or spread(len(index) - 1, POINTS))


def rows(ctx, model, next_value, interpolate, midpoints, spread, stats, slew_pick=None, load_pick=None) -> pd.DataFrame:
    """One row per (group, table, off-grid point): the file's value, ngspice's boundary, L - B (ps).
    next_value(output, data): the output's level after a clock edge, from the file's ff group."""
    specs, meta = [], []
    for pin, tg in constraint_groups(model):
        out = kind.watched_output(next_value, ctx.ports.outputs, pin)
        load = kind.clock_load(model, tg.related_pin, out)
        for rising in (True, False):
            name = kind.TABLE[rising]
            tab = tg.tables.get(name)
            if tab is None:
                continue
            slews = judged(tab.index_1, midpoints, spread, slew_pick)
            dslews = judged(tab.index_2, midpoints, spread, load_pick)
            captured = int(rising) if tg.timing_type == "setup_rising" else int(not rising)
            for i, cs in enumerate(slews):
                for j, ds in enumerate(dslews):
                    value = interpolate(tab.index_1, tab.index_2, tab.values, cs, ds)
                    specs.append(kind.ConstraintSpec(len(specs), int(not rising), tg.timing_type, pin, tg.related_pin,
                                                     out, rising, captured, next_value(out, {pin: captured}),
                                                     i, j, cs, ds, load, 0, tab.index_1[0], offset=value))
                    meta.append({"cell": model.name, "pin": pin, "related_pin": tg.related_pin, "timing_sense": "",
                                 "timing_type": tg.timing_type, "table": name,
                                 "input_edge": "rise" if rising else "fall", "slew": cs, "load": ds, "liberty": value})
    if not specs:
        return pd.DataFrame()
    k = kind.KIND
    sim = lambda batch, name: run_session(ctx, k, batch, name, stats)   # noqa: E731
    runs = lambda batch, name: k.run_batch(ctx, batch, sim, name)            # noqa: E731
    for s in specs:
        s.window = 5e-9
    end = [kind.ends(ctx.header, s) for s in specs]
    ref = runs([dataclasses.replace(s, offset=e[0]) for s, e in zip(specs, end)], "setup_hold_reference")
    levels, failure = [], [""] * len(specs)
    for n, (s, m) in enumerate(zip(specs, ref)):
        if not np.isfinite(m["delay"]):
            failure[n] = f"the output does not capture the data {end[n][0]:.3g} s from the clock edge"
        s.reference = m["delay"]
        s.window = max(kind.WINDOW, kind.WINDOW_REFS * s.reference) if np.isfinite(m["delay"]) else 5e-9
        lv = Levels((kind.PUSH_OUT_PCT,), *end[n], RESOLUTION)
        lv.add(end[n][0], 0.0)
        levels.append(lv)
    live = [n for n in range(len(specs)) if not failure[n]]
    # the +-5 ps runs, then the far end where they do not bracket the boundary
    probe = [(n, specs[n].offset + d) for n in live for d in (-TOLERANCE, TOLERANCE)]
    for (n, x), m in zip(probe, runs([dataclasses.replace(specs[n], offset=x) for n, x in probe], "setup_hold_pm5ps")):
        levels[n].add(x, _push(m, specs[n].reference))
    wide = [n for n in live if all(f <= kind.PUSH_OUT_PCT for _, f in levels[n].runs)]
    res = runs([dataclasses.replace(specs[n], offset=end[n][1]) for n in wide], "setup_hold_fail_end") if wide else []
    for n, m in zip(wide, res):
        levels[n].add(end[n][1], _push(m, specs[n].reference))
        if levels[n].runs[-1][1] <= kind.PUSH_OUT_PCT:
            failure[n] = f"the output still captures {end[n][1]:.3g} s on the other side of the clock edge"
    live = [n for n in live if not failure[n]]
    for r in range(ROUNDS):
        todo = [(n, x) for n in live for x in levels[n].next_points()]
        if not todo:
            break
        res = runs([dataclasses.replace(specs[n], offset=x) for n, x in todo], f"setup_hold_round{r + 1}")
        for (n, x), m in zip(todo, res):
            levels[n].add(x, _push(m, specs[n].reference))
    out = []
    for n, (s, row) in enumerate(zip(specs, meta)):
        pm = {d: f for x, f in levels[n].runs for d in (-TOLERANCE, TOLERANCE) if abs(x - (s.offset + d)) < 1e-16}
        if failure[n]:
            boundary, err = np.nan, np.inf
        else:
            levels[n].check_monotone(s.label(ctx.cell))
            p, f = levels[n].bracket(kind.PUSH_OUT_PCT)
            boundary = 0.5 * (p + f)     # the runs at L +- 5 ps are among the bracket's: |L - B| < 5 ps
            err = (s.offset - boundary) * 1e12   # exactly when L - 5 ps fails and L + 5 ps passes
        out.append({**row, "spice": boundary, "err_pct": np.nan, "err_ps": err,
                    "minus_5ps_fails": not pm.get(-TOLERANCE, np.inf) <= kind.PUSH_OUT_PCT if pm else False,
                    "plus_5ps_passes": pm.get(TOLERANCE, np.inf) <= kind.PUSH_OUT_PCT if pm else False,
                    "reference": s.reference, "failure": failure[n]})
    return pd.DataFrame(out)


def _push(m: dict, reference: float) -> float:
    return (m["delay"] / reference - 1) * 100 if np.isfinite(m["delay"]) else np.inf
