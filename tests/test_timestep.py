"""The transient's step and stop: the step characterize lets ngspice take gives the numbers of a much
finer one, and a transient halted just past its last measured crossing gives those of the full run.

References: a direct ngspice rerun of the same points with the step bounded everywhere to 1/100 of
the output edge and the input ramp written in 100 breakpoint segments (four times finer than the
former fixed setting).  sky130_fd_sc_hd__nand4_1 (rc netlist), arc D->Y, the four corners and the
centre of the shipped slew x load grid, both input edges, run as `sweep` runs them (probe estimate,
error-controlled step, refinement): delays within 0.2% or 0.3 ps, transitions within 1%.
For the stop: the same points (tests/cases/stop_points.json) run to the same tstop and step without it.
"""
from __future__ import annotations

import json
import math
from dataclasses import replace
from pathlib import Path

import pytest

from jaggedpin import kit, paths
from jaggedpin.arcs import capacitance
from jaggedpin.arcs.combinational import KIND as COMBINATIONAL
from jaggedpin.arcs.combinational import (T0, Combinational, PointSpec, Setting, probe_setting, sweep_setting,
                                          sweep_specs)
from jaggedpin.characterize.grids import Grid, shipped_grid
from jaggedpin.characterize.logic import logic, plan_arcs
from jaggedpin.characterize.ports import CharacterizeError, cell_ports
from jaggedpin.characterize.runner import ATTEMPTS, Context, Stats, run, simulate
from jaggedpin.netlist import extract, netlist_path, write_plain
from jaggedpin.report import bounds
from jaggedpin.wave import measure
from jaggedpin.wave.stimulus import ramp_for

CELL = "sky130_fd_sc_hd__nand4_1"
KIND = "rc"


def test_halved_step_moves_nothing(tmp_path, gate):
    header = kit.header()
    shipped = kit.shipped_cell(CELL)
    netlist = netlist_path(CELL, KIND, paths.build_dir())
    if not netlist.is_file():
        extract(CELL, netlist.parent)
    cp = cell_ports(CELL, netlist, header)
    lg = logic(cp, header, netlist, KIND, tmp_path / "logic")
    arcs = [a for a in plan_arcs(cp, lg["tables"], shipped) if a.related_pin == "D" and a.pin == "Y"]
    assert len(arcs) == 1 and arcs[0].timing_sense == "negative_unate"
    full = shipped_grid(shipped, "Y", "D")
    mid = len(full.slews) // 2, len(full.loads) // 2
    grid = Grid([full.slews[0], full.slews[mid[0]], full.slews[-1]], [full.loads[0], full.loads[mid[1]], full.loads[-1]])
    grids = {("Y", "D"): grid}

    # 1. the normal setting: characterize's own runner (probe estimate + refinement) on the corners
    ctx = Context(cp, header, netlist, KIND, tmp_path / "normal", lambda *_: None)
    rows, stats = run(ctx, COMBINATIONAL, sweep_specs(header, arcs, grids))
    assert len(rows) == 18

    # 2. the same points, the step bounded everywhere to edge / 100, the ramp in 100 segments
    specs = sweep_specs(header, arcs, grids)
    key = ["arc", "state", "input_rising", "i_slew", "i_load"]
    normal = {tuple(r[k] for k in key): r for r in rows.to_dict("records")}
    for s in specs:
        r = normal[(s.arc, s.state, s.input_rising, s.i_slew, s.i_load)]
        s.setting = Setting(r["tstop"], r["edge_time"] / 100, 100)
    fine = Context(cp, header, netlist, KIND, tmp_path / "fine", lambda *_: None)
    res = simulate(fine, COMBINATIONAL, specs, "fine", Stats())
    assert len(res.plots) == len(specs)

    pairs = []
    for s, plot in zip(specs, res.plots):
        r = normal[(s.arc, s.state, s.input_rising, s.i_slew, s.i_load)]
        pairs.append((f"{s.label(CELL)} (sweep tmax {r['tmax']:.3g} s)", COMBINATIONAL.measure(fine, s, plot), r))
    gate(step_verdicts(CELL, pairs))


# a delay's change is of the value, or of 150 ps below it: a 0.3 ps floor at the 0.2% bound
DELAY_FLOOR = 0.3e-12


def step_verdicts(cell: str, pairs: list[tuple[str, dict, dict]]) -> list[bounds.Verdict]:
    """The step gate: over (point, fine run's figures, sweep's figures), the worst change of the delay
    (of the value or of 150 ps) and of the transition, in %, within bounds.TIMESTEP, the point named.
    The real check and its just-past cases call it; no point at all is an error."""
    if not pairs:
        raise bounds.GateError(f"{cell}: no point to judge the step by")
    out = []
    for q, bound in bounds.TIMESTEP.items():
        floor = DELAY_FLOOR / (bound.value / 100) if q == "delay" else 0.0
        worst, at = -1.0, ""
        for label, fine, sweep in pairs:
            change = abs(fine[q] - sweep[q]) / max(abs(fine[q]), floor) * 100
            if not math.isnan(worst) and not change <= worst:     # NaN (a failed measurement) wins and stays
                worst, at = change, f"{label}: {fine[q]:.6g} s (fine) vs {sweep[q]:.6g} s (sweep)"
        out.append(bounds.judge(f"timestep/{cell.split('__')[-1]}/{q}",
                                f"step: {cell.split('__')[-1]} {q}, sweep's step vs 1/100 of the edge",
                                worst, bound, detail=f"worst at {at}", rows=[]))
    return out


def _pairs(changes: dict[str, list[float]], delay: float = 200e-12) -> list[tuple[str, dict, dict]]:
    """Hand-made points: the n-th point's delay and transition moved by changes[q][n] % of `delay`."""
    n = len(changes["delay"])
    return [(f"p{k}", {"delay": delay, "transition": delay},
             {q: delay * (1 - changes[q][k] / 100) for q in ("delay", "transition")}) for k in range(n)]


STEP_CASES = [(f"timestep-{q}-{s}{b + d:g}%-{'fails' if d > 0 else 'passes'}", q, float(f"{s}{b + d}"),
               "FAIL" if d > 0 else "pass")
              for q, bd in bounds.TIMESTEP.items() for b in [bd.value] for s in "+-" for d in (0.01, -0.01)]


@pytest.mark.parametrize("q, change, status", [c[1:] for c in STEP_CASES], ids=[c[0] for c in STEP_CASES])
def test_step_gate(q, change, status):
    """The step gate on hand-made points (no ngspice): one point of three just past its bound (0.2% for a
    delay, 1% for a transition) either way FAILs naming that point, while the other figure passes; just
    inside passes.  The other two points sit at half the bound."""
    other = "transition" if q == "delay" else "delay"
    half = {k: b.value / 2 for k, b in bounds.TIMESTEP.items()}
    for at in range(3):     # the failing point first, in the middle and last
        ch = {q: [half[q]] * 3, other: [-half[other]] * 3}
        ch[q][at] = change
        vs = {v.gap_id.rsplit("/", 1)[1]: v for v in step_verdicts(CELL, _pairs(ch))}
        assert vs[q].status == status and vs[other].status == "pass", vs
        assert f"worst at p{at}:" in vs[q].detail, vs[q].detail
    with pytest.raises(bounds.GateError):
        step_verdicts(CELL, [])


def test_step_gate_delay_floor():
    """timestep-delay-floor: below 150 ps a delay's change is of 150 ps (0.3 ps at 0.2%): 0.29 ps on a
    10 ps delay passes, 0.31 ps FAILs; a missing (NaN) figure FAILs."""
    def verdict(fine, sweep):
        return step_verdicts(CELL, [("p", {"delay": fine, "transition": 1.0}, {"delay": sweep, "transition": 1.0})])[0]
    assert verdict(10e-12, 10.29e-12).status == "pass"
    assert verdict(10e-12, 10.31e-12).status == "FAIL"
    assert verdict(float("nan"), 10e-12).status == "FAIL"
    nan_first = [("p0", {"delay": float("nan"), "transition": 1.0}, {"delay": 1e-10, "transition": 1.0}),
                 ("p1", {"delay": 2e-10, "transition": 1.0}, {"delay": 2e-10, "transition": 1.0})]
    assert step_verdicts(CELL, nan_first)[0].status == "FAIL"


# --- the stop at the last crossing ------------------------------------------------------------

CASES = json.loads((Path(__file__).parent / "cases" / "stop_points.json").read_text())
# every value both runs measure may differ by this much, relative (ngspice makes the stop's `when time`
# value a breakpoint: the time point at the input ramp's end lands an ulp from the full run's, e.g.
# 3.66666667e-11 s against 3.6666666700000006e-11 s; measured on these points, 2026-12-18: 8.1e-12 at
# most, edge_steps; delays and transitions 4e-13)
SAME_REL = 1e-9
# the stopped runs together accept at most this part of the full runs' time points (measured on these
# points, 2026-12-18: 3503 of 6654, 0.53; inv_1 0.49, nand2_1 0.54: the settling tails left out)
POINTS_SHARE = 0.6
MEASURED = ("delay", "transition", "edge_time", "edge_steps", "cin_out50", "cin_ramp", "cin_half", "cin_slew", "cin")


def _cell_context(cell: str, work: Path):
    header = kit.header(CASES["library"], CASES["corner"])
    net = write_plain(cell, work / "netlists")
    cp = cell_ports(cell, net, header)
    lg = logic(cp, header, net, CASES["netlist"], work / "logic")
    ctx = Context(cp, header, net, CASES["netlist"], work, lambda *_: None, CASES["library"], CASES["corner"])
    return ctx, plan_arcs(cp, lg["tables"], kit.shipped_cell(cell, CASES["library"], CASES["corner"]))


def _case_specs(ctx, arcs, case) -> list[PointSpec]:
    """The case's points of one arc, both input edges, every side state, with a probe setting."""
    ai, a = next((i, a) for i, a in enumerate(arcs) if a.related_pin == case["related_pin"] and a.pin == case["pin"])
    slews, loads = (sorted({p[k] for p in case["points"]}) for k in (0, 1))   # the index of each on its axis
    specs = []
    for si, (side, sense) in enumerate(zip(a.side_states, a.state_senses)):
        for rising in (True, False):
            for slew, load in case["points"]:
                specs.append(PointSpec(ai, si, a.related_pin, a.pin, a.timing_sense, sense, side, rising,
                                       slews.index(slew), loads.index(load), slew, load,
                                       probe_setting(ramp_for(ctx.header, slew, rising))))
    return specs


def _measured(ctx, s, plot) -> dict:
    return {**COMBINATIONAL.measure(ctx, s, plot), **capacitance.KIND.measure(ctx, s, plot)}


@pytest.fixture(scope="module")
def stopped_and_full(tmp_path_factory):
    """Each case's points set up as the sweep sets them up (probes, sweep, refinement: characterize's
    runner), then run once more with that tstop and step, halted at the last crossing and in full."""
    out = []
    for cell in dict.fromkeys(c["cell"] for c in CASES["arcs"]):
        work = tmp_path_factory.mktemp(cell.split("__")[-1])
        ctx, arcs = _cell_context(cell, work)
        specs = [s for c in CASES["arcs"] if c["cell"] == cell for s in _case_specs(ctx, arcs, c)]
        rows, _ = run(ctx, COMBINATIONAL, specs)
        assert rows.stop_at_edge.all() and len(rows) == len(specs)
        for s, r in zip(specs, rows.itertuples()):
            s.setting = Setting(r.tstop, r.tmax, stop_at_edge=True)
        full = [replace(s, setting=replace(s.setting, stop_at_edge=False)) for s in specs]
        st_stop, st_full = Stats(), Stats()
        res_stop = simulate(ctx, COMBINATIONAL, specs, "stopped", st_stop)
        res_full = simulate(ctx, COMBINATIONAL, full, "full", st_full)
        out.append((cell, ctx, specs, res_stop.plots, res_full.plots, st_stop, st_full))
    return out


def test_stop_at_last_crossing_measures_as_the_full_run(stopped_and_full):
    """tests/cases/stop_points.json (plain inv_1, nand2_1: corners and centre of the shipped grid, both
    edges): halted at the last crossing and run to the same tstop with the same step, every value both
    measure (delay, transition, edge, steps across it, each charge window's capacitance) within
    SAME_REL; the full run's output settles (t_settle), the halted one has no t_settle or cin_settle."""
    worst = (0.0, "")
    n = 0
    for cell, ctx, specs, stopped, full, _, _ in stopped_and_full:
        for s, p_stop, p_full in zip(specs, stopped, full):
            a = _measured(ctx, s, p_stop)
            b = _measured(ctx, replace(s, setting=replace(s.setting, stop_at_edge=False)), p_full)
            assert "t_settle" in b and "cin_settle" in b, s.label(cell)
            assert "t_settle" not in a and "cin_settle" not in a, s.label(cell)
            for q in MEASURED:
                rel = abs(a[q] - b[q]) / max(abs(a[q]), abs(b[q]))
                if rel >= worst[0]:
                    worst = (rel, f"{s.label(cell)} {q}: {a[q]!r} (stopped) vs {b[q]!r} (full)")
            n += 1
    print(f"\n{n} points, worst relative difference {worst[0]:.3g} at {worst[1]}")
    assert n == sum(2 * len(c["points"]) for c in CASES["arcs"])   # one side state per arc here
    assert worst[0] <= SAME_REL, worst


def test_stop_at_last_crossing_accepts_fewer_time_points(stopped_and_full):
    """Every halted transient accepts fewer time points than its full run, and all of them together at
    most POINTS_SHARE of the full runs' (counts of the raw files' rows)."""
    total_stop = total_full = 0
    for cell, ctx, specs, stopped, full, st_stop, st_full in stopped_and_full:
        for s, p_stop, p_full in zip(specs, stopped, full):
            assert p_stop.data.shape[0] < p_full.data.shape[0], s.label(cell)
            # the halted plot is the full one up to its last point, which is past the ramp and the far threshold
            assert p_stop["time"][-1] > T0 + ramp_for(ctx.header, s.slew, s.input_rising)
        assert st_stop.time_points == sum(p.data.shape[0] for p in stopped)
        print(f"\n{cell}: {st_stop.time_points} time points halted, {st_full.time_points} in full "
              f"({st_stop.time_points / st_full.time_points:.2f})")
        total_stop += st_stop.time_points
        total_full += st_full.time_points
    print(f"all: {total_stop} against {total_full} ({total_stop / total_full:.2f}), {total_full - total_stop} fewer")
    assert total_stop <= POINTS_SHARE * total_full


class _AsSet(Combinational):
    """The combinational kind without its probes: each point runs with the setting it is given."""
    def prepare(self, ctx, specs, simulate, tolerate=False) -> None:
        return None


def test_window_without_the_far_crossing_is_rerun(tmp_path):
    """plain inv_1, input rising at 10 ps into 181 fF: with a window ending between the output's delay
    threshold and its far crossing, the stopped transient runs to tstop, shows no far crossing (an
    error, never a pass) and is rerun with 4x the window, measuring as the full run of that window; a
    window still too short after ATTEMPTS runs raises, naming the point."""
    ctx, arcs = _cell_context("sky130_fd_sc_hd__inv_1", tmp_path)
    case = {"related_pin": "A", "pin": "Y", "points": [[1e-11, 1.81284e-13]]}
    spec = next(s for s in _case_specs(ctx, arcs, case) if s.input_rising)
    probe = COMBINATIONAL.measure(ctx, spec, simulate(ctx, COMBINATIONAL, [spec], "probe", Stats()).plots[0])
    spec.setting = sweep_setting(ramp_for(ctx.header, spec.slew, True), probe["delay"], probe["edge_time"])
    plot = simulate(ctx, COMBINATIONAL, [spec], "sweep", Stats()).plots[0]
    lo = ctx.header.vdd * ctx.header.slew_lower_threshold_pct_fall / 100
    t_far = measure.crossing(plot["time"], plot["v(out_y)"], lo, False, T0)   # the falling output's far crossing
    t_50 = measure.crossing(plot["time"], plot["v(out_y)"], ctx.header.vdd / 2, False, T0)
    short = (t_50 + t_far) / 2
    assert t_50 < short < t_far < 4 * short

    spec.setting = Setting(short, spec.setting.tmax, stop_at_edge=True)
    first = simulate(ctx, COMBINATIONAL, [spec], "short", Stats()).plots[0]
    assert first["time"][-1] == pytest.approx(short, rel=1e-8)      # no halt: ran to tstop
    with pytest.raises(measure.MeasureError, match="crossing"):
        COMBINATIONAL.measure(ctx, spec, first)

    log = []
    ctx.log = log.append
    rows, stats = run(ctx, _AsSet(), [spec])
    assert stats.sessions == 2 and any("refine1: 1/1 points measured" in m for m in log), log
    r = rows.iloc[0]
    assert r.tstop == pytest.approx(4 * short, rel=1e-12)
    longer = replace(spec, setting=Setting(r.tstop, r.tmax))     # the same window, run whole
    ref = COMBINATIONAL.measure(ctx, longer, simulate(ctx, COMBINATIONAL, [longer], "whole", Stats()).plots[0])
    for q in ("delay", "transition", "edge_steps"):
        assert abs(r[q] - ref[q]) <= SAME_REL * abs(ref[q]), q

    # the last of ATTEMPTS runs (each 4x the one before) still ends at a quarter of the far crossing
    never = replace(spec, setting=Setting(t_far / 4 ** ATTEMPTS, spec.setting.tmax, stop_at_edge=True))
    with pytest.raises(CharacterizeError, match="crossing") as e:
        run(ctx, _AsSet(), [never])
    assert never.label(ctx.cell) in str(e.value)
    assert never.setting.tstop == pytest.approx(t_far, rel=1e-12)   # retry's 4x after each of the runs
