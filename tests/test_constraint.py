"""Setup and hold (arcs/constraint.py, check/setup_hold.py, report.accuracy.constraint_verdicts): the
search on a known boundary, the run's schedule against its own waveforms, the grid, and each gate
just past and just inside its bound on both sides (no build needed; `-k constraint`).

References: synthetic monotone push-out curves with a known boundary (the search must find it within
its resolution, in both directions); the kit's header for the thresholds; the specification's bounds.
"""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit
from jaggedpin.arcs import constraint
from jaggedpin.check import playback
from jaggedpin.report import accuracy, bounds
from jaggedpin.wave import search

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
CELL = f"{LIB}__dfxtp_1"
EPS = 0.1


# --- the search -----------------------------------------------------------------------------------

def _push(boundary: float, passing_above: bool):
    """A push-out curve (%) that is 0 far on the passing side, rises through 10% at `boundary`."""
    def f(x):
        d = (x - boundary) if passing_above else (boundary - x)
        return 10.0 * np.exp(-d / 50e-12)
    return f


@pytest.mark.parametrize("passing_above", [True, False], ids=["passing-above", "passing-below"])
def test_levels_find_each_criterion(passing_above):
    """Levels on a curve through 10% at 123.4 ps (and 5%, 20% either side): every criterion's bracket
    ends within the resolution around its own boundary, its passing end on the passing side."""
    b = 123.4e-12
    f = _push(b, passing_above)
    ends = (2e-9, -2e-9) if passing_above else (-2e-9, 2e-9)
    lv = search.Levels((5.0, 10.0, 20.0), *ends, 1e-12)
    lv.add(ends[0], f(ends[0]))
    lv.add(ends[1], f(ends[1]))
    for _ in range(40):
        xs = lv.next_points()
        if not xs:
            break
        for x in xs:
            lv.add(x, f(x))
    assert lv.next_points() == []
    lv.check_monotone()
    sign = 1 if passing_above else -1
    for c in (5.0, 10.0, 20.0):
        true = b - sign * 50e-12 * np.log(c / 10.0)
        p, q = lv.bracket(c)
        assert abs(p - q) <= 1e-12 and sign * (p - true) >= 0 and abs(p - true) <= 1e-12, (c, p, q, true)


def _levels_runs(f, criteria=(10.0,), ends=(2e-9, -2e-9)) -> tuple[search.Levels, int]:
    lv = search.Levels(criteria, *ends, 1e-12)
    for x in ends:
        lv.add(x, f(x))
    n = 2
    for _ in range(60):
        xs = lv.next_points()
        assert xs == lv.next_points()            # asked again before a run: the same points
        if not xs:
            return lv, n
        for x in xs:
            lv.add(x, f(x))
            n += 1
    raise AssertionError("no convergence")


@pytest.mark.parametrize("cliff", [None, 8e-12, 0.5e-12], ids=["smooth", "cliff-8ps-past", "cliff-at-the-boundary"])
def test_levels_interpolate_where_the_figure_is_finite(cliff):
    """On the exponential push-out curve the interpolated points close the bracket in fewer runs than
    bisection would (2 ends + 12 halvings of 4 ns); where the figure turns infinite `cliff` past the
    boundary (the output no longer captures), the bracket still ends within the resolution on the
    passing side of the boundary."""
    b = 123.4e-12
    smooth = _push(b, True)
    f = smooth if cliff is None else (lambda x: smooth(x) if x > b - cliff else np.inf)
    lv, n = _levels_runs(f)
    p, q = lv.bracket(10.0)
    assert q < b <= p and p - q <= 1e-12, (p, q)
    if cliff is None:
        assert n < 2 + 12, n


def test_levels_refuse_non_monotone_and_one_sided():
    """A run that passes beyond one that fails is an error; so is a bracket with no failing run."""
    lv = search.Levels((10.0,), 1e-9, -1e-9, 1e-12)
    lv.add(1e-9, 0.0)
    with pytest.raises(search.SearchError, match="no failing run"):
        lv.bracket(10.0)
    lv.add(-1e-9, np.inf)
    lv.add(0.0, 50.0)
    lv.add(-0.5e-9, 1.0)
    with pytest.raises(search.SearchError, match="non-monotone"):
        lv.check_monotone("case")


SHIPPED = [10e-12, 500e-12, 1500e-12]     # the hd tt shipped constraint axis (both axes)


def _ctx():
    header = kit.header(LIB, CORNER)
    return type("Ctx", (), {"header": header, "cell": CELL, "netlist_kind": "rc", "log": lambda self, *a: None})()


def _shipped_specs(axis=SHIPPED):
    """A synthetic table's searches on the shipped grid (one group, one data edge), as Constraint.plan makes them."""
    return [constraint.ConstraintSpec(0, 0, "setup_rising", "D", "CLK", "Q", True, 1, 1, i, j, cs, ds, 1e-15, 0, axis[0])
            for i, cs in enumerate(axis) for j, ds in enumerate(axis)]


def _fake_runs(boundary, log):
    """runs(batch, name) of a cell whose push-out is _push around boundary(clock slew, data slew)."""
    def runs(batch, name):
        log.append((name, len(batch)))
        out = []
        for s in batch:
            f = _push(boundary(s.slew, s.data_slew), True)(s.offset)
            out.append({"delay": 400e-12 * (1 + f / 100) if f < 200 else np.inf, "kept": f < 200,
                        "offset_measured": s.offset})
        return out
    return runs


def _bilinear(cs, ds):
    """A surface bilinear interpolation reproduces exactly: a table's probes all pass on it."""
    return 50e-12 + 0.05 * cs + 0.08 * ds + 2e7 * cs * ds


def _curved(cs, ds):
    """A surface curved along the clock's slew (sqrt: steep at small slews, as the corners' first interval)."""
    return 50e-12 + 100e-12 * np.sqrt(cs / 1e-9) + 0.08 * ds


def _step(cs, ds):
    """A surface with a 30 ps step along the clock's slew at 23 ps: no axis of dyadic log midpoints holds it,
    so the interval around it misses at every refinement (the cap)."""
    return _bilinear(cs, ds) + (30e-12 if cs > 23e-12 else 0.0)


@pytest.mark.parametrize("kink", [0.0, 120e-12, -300e-12], ids=["smooth", "guess-misses-low", "guess-misses-high"])
def test_refine_finds_every_point_and_keeps_its_run(kink):
    """refine_tables on a surface curved along the clock's slew (plus, at the point the first round inserts
    at (71 ps, 500 ps), a step of `kink` its guess cannot see): every point's bracket holds the boundary
    within RESOLUTION, its passing end on the passing side, and the run there is the one kept
    (`measured`, what `known` hands the sweep); a guess that misses is widened, never more than
    WIDEN_ROUNDS + 1 times a round; the shipped points stay on each axis, searched over their whole span."""
    odd = (float(np.sqrt(10e-12 * 500e-12)), 500e-12)
    boundary = lambda cs, ds: _curved(cs, ds) + (kink if np.isclose(cs, odd[0], rtol=1e-9, atol=0) and ds == odd[1] else 0.0)  # noqa: E731
    specs, log = _shipped_specs(), []
    grids = constraint.refine_tables(_ctx(), specs, _fake_runs(boundary, log))
    g = grids[(0, 0)]
    assert any(np.isclose(x, odd[0], rtol=1e-9, atol=0) for x in g.axes[0]) and len(g.axes[0]) > 3
    assert all(x in g.axes[0] and x in g.axes[1] for x in SHIPPED)
    assert len(specs) == len(g.axes[0]) * len(g.axes[1])
    for s in specs:
        p, q = s.found[constraint.PUSH_OUT_PCT]
        b = boundary(s.slew, s.data_slew)
        assert q < b <= p and p - q <= constraint.RESOLUTION, (s.slew, s.data_slew, p, q, b)
        assert p in s.measured and np.isfinite(s.measured[p]["delay"])
        assert (s.depth == 0) == (s.slew in SHIPPED and s.data_slew in SHIPPED)
        assert (g.axes[0][s.i_slew], g.axes[1][s.i_load]) == (s.slew, s.data_slew)
    wider = [n for n, _ in log if "wider" in n]
    for r in range(1, constraint.REFINE_ROUNDS + 1):
        assert len({n for n in wider if n.startswith(f"constraint_guess{r}_")}) <= constraint.WIDEN_ROUNDS + 1
    assert (not wider) == (kink == 0.0), log


def test_refine_keeps_the_shipped_grid_where_interpolation_holds():
    """On a surface bilinear interpolation reproduces, the first round's 12 probes (2 intervals x 3 values,
    each axis) pass: the table stays on the shipped 3 x 3 grid, 9 searches, no point inserted."""
    specs, log = _shipped_specs(), []
    grids = constraint.refine_tables(_ctx(), specs, _fake_runs(_bilinear, log))
    g = grids[(0, 0)]
    assert g.axes == (SHIPPED, SHIPPED) and len(specs) == 9
    assert len(g.probes) == 12 and all(p.outcome == "pass" for p in g.probes)
    assert not [n for n, _ in log if n.startswith("constraint_guess")]


def _probed_grid(axis: int, interval: int, delta: float):
    """A table on the shipped grid holding _bilinear exactly, its first round of probes run against a cell
    whose boundary is the table's value plus `delta` at one probe (the given axis, interval, at the middle
    value of the other axis) and the table's value elsewhere; the round judged (Grid.split)."""
    base = _shipped_specs()[0]
    g = constraint.Grid(base, (list(SHIPPED), list(SHIPPED)), {(x, y): _bilinear(x, y) for x in SHIPPED for y in SHIPPED})
    probes = g.open_probes(1)
    target = next(p for p in probes if p.axis == axis and p.lo == SHIPPED[interval] and p.at == SHIPPED[1])

    def boundary(cs, ds):
        hit = np.allclose((cs, ds), target.point, rtol=1e-12, atol=0)
        return _bilinear(cs, ds) + (delta if hit else 0.0)
    constraint.run_probes(_ctx(), [(g, p) for p in probes], _fake_runs(boundary, []), {}, "probe")
    g.probes.extend(probes)
    return g, target, g.split(1, True)


THR_PS = constraint.PROBE_THRESHOLD * 1e12


@pytest.mark.parametrize("axis", [0, 1], ids=["clock-axis", "data-axis"])
@pytest.mark.parametrize("interval", [0, 1], ids=["first-interval", "last-interval"])
@pytest.mark.parametrize("delta_ps,inserted", [
    pytest.param(THR_PS - EPS, False, id="probe-boundary-above-by-1.9ps-passes"),
    pytest.param(THR_PS + EPS, True, id="probe-boundary-above-by-2.1ps-inserts"),
    pytest.param(-THR_PS + EPS, False, id="probe-boundary-below-by-1.9ps-passes"),
    pytest.param(-THR_PS - EPS, True, id="probe-boundary-below-by-2.1ps-inserts"),
])
def test_probe_decision(axis, interval, delta_ps, inserted):
    """A probe whose ngspice boundary lies within PROBE_THRESHOLD (2 ps) of the table's interpolation
    passes; just past it, on either side, its interval's geometric midpoint joins that axis (and only
    that one): on each axis, in the first and the last interval.  The other probes all pass."""
    g, target, new = _probed_grid(axis, interval, delta_ps * 1e-12)
    lo, hi = SHIPPED[interval], SHIPPED[interval + 1]
    assert target.passes == (not inserted) and target.outcome == ("inserted" if inserted else "pass")
    assert new[axis] == ([pytest.approx(np.sqrt(lo * hi), rel=1e-12, abs=0)] if inserted else [])
    assert new[1 - axis] == [] and len(g.axes[1 - axis]) == 3
    assert all(p.outcome == "pass" for p in g.probes if p is not target)
    # the probe's runs: the table's value minus and plus the threshold, the failing side first
    assert (target.push[0] > constraint.PUSH_OUT_PCT) == (delta_ps > -THR_PS)
    assert (target.push[1] <= constraint.PUSH_OUT_PCT) == (delta_ps <= THR_PS)


@pytest.mark.parametrize("where", [0, 1, 2, 3], ids=["first-value", "second-value", "middle-value", "last-value"])
def test_probe_round_in_two_stages(where):
    """probe_round on a table whose clock axis has 5 values: each data-axis interval is probed first at the
    first, middle and last clock value, the others only where those pass.  A miss at a first-stage value
    leaves the interval's other probes unrun (recorded as skipped, never probed later); a miss at a
    second-stage value still splits its interval."""
    xs = [10e-12, 71e-12, 188e-12, 500e-12, 1500e-12]
    at = [xs[0], xs[1], xs[2], xs[4]][where]
    g = constraint.Grid(_shipped_specs()[0], (list(xs), list(SHIPPED)),
                        {(x, y): _bilinear(x, y) for x in xs for y in SHIPPED})
    target = (at, constraint.third(SHIPPED[0], SHIPPED[1]))

    def boundary(cs, ds):
        return _bilinear(cs, ds) + (5e-12 if np.allclose((cs, ds), target, rtol=1e-12, atol=0) else 0.0)
    log = []
    ran, skipped = constraint.probe_round(_ctx(), [g], 1, _fake_runs(boundary, log), {})
    data_axis = [p for _, p in ran if p.axis == 1 and p.lo == SHIPPED[0]]
    first_stage = where != 1
    assert len(data_axis) == (3 if first_stage else 5) and skipped == (2 if first_stage else 0)
    assert {p.at for p in data_axis if not p.passes} == {at}
    assert len(g.skipped) == skipped and all(k[0] == 1 and k[1] == SHIPPED[0] for k in g.skipped)
    assert not [p for p in g.open_probes(2) if p.axis == 1 and p.lo == SHIPPED[0]]
    assert g.split(1, True)[1] == [pytest.approx(np.sqrt(SHIPPED[0] * SHIPPED[1]), rel=1e-12, abs=0)]
    assert [n for n, _ in log if "reference" not in n] == ["constraint_probe1", "constraint_probe1_rest"]


def test_probe_miss_estimated_from_its_push_outs():
    """Probe.miss: on the exponential push-out curve the log-linear trend of the two runs gives ngspice's
    boundary less the table's value exactly, on either side; no estimate where a run shows no capture."""
    for delta in (-7e-12, -1e-12, 0.5e-12, 6e-12):
        f = _push(100e-12 + delta, True)
        p = constraint.Probe(0, 10e-12, 500e-12, 10e-12, 1, value=100e-12,
                             push=(f(100e-12 - constraint.PROBE_THRESHOLD), f(100e-12 + constraint.PROBE_THRESHOLD)))
        assert p.miss == pytest.approx(delta, abs=1e-15) and p.passes == (abs(delta) < constraint.PROBE_THRESHOLD)
    assert np.isnan(constraint.Probe(0, 1e-11, 5e-10, 1e-11, 1, value=0.0, push=(np.inf, 3.0)).miss)


def test_guess_corrected_by_the_probes():
    """Grid.guess at a point a round inserts: the table so far plus its interval's probe estimates lands
    nearer the boundary than the interpolation alone, with PROBED_SPAN; without an estimate (a probe run
    that showed no capture) the interpolation alone with the round's GUESS_SPAN."""
    g = constraint.Grid(_shipped_specs()[0], (list(SHIPPED), list(SHIPPED)),
                        {(x, y): _curved(x, y) for x in SHIPPED for y in SHIPPED})
    constraint.probe_round(_ctx(), [g], 1, _fake_runs(_curved, []), {})
    (xm,), ny = g.split(1, True)[0][:1], g.axes[1]
    assert xm == pytest.approx(np.sqrt(SHIPPED[0] * SHIPPED[1]), rel=1e-12, abs=0)
    for y in SHIPPED:
        value, span = g.guess(xm, y, 1)
        assert span == constraint.PROBED_SPAN
        assert abs(value - _curved(xm, y)) < abs(g.value(xm, y) - _curved(xm, y)) / 2, y
    for p in g.probes:
        p.push = (np.inf, p.push[1])
    assert g.guess(xm, SHIPPED[1], 1) == (g.value(xm, SHIPPED[1]), constraint.GUESS_SPAN[0])


def test_probe_threshold_is_a_stated_share_of_the_bound():
    """The probes' threshold is PROBE_SHARE (40%) of the specification's 5 ps off-grid bound, the bound
    the verification stage judges by (check.verify.sequential)."""
    from jaggedpin.check.verify import sequential
    assert constraint.OFFGRID_BOUND == pytest.approx(bounds.OFFGRID_CONSTRAINT.value * 1e-12, rel=1e-12, abs=0)
    assert sequential.TOLERANCE == constraint.OFFGRID_BOUND
    assert constraint.PROBE_THRESHOLD == pytest.approx(0.4 * 5e-12, rel=1e-12, abs=0)


def test_probe_passes_on_each_side():
    """The probe's verdict from its two runs' push-outs: the failing side must fail (over 10%) and the
    passing side pass (at most 10%): just past on either side misses, just inside passes."""
    c = constraint.PUSH_OUT_PCT
    assert constraint.probe_passes(c + EPS, c - EPS)
    assert constraint.probe_passes(np.inf, c)
    assert not constraint.probe_passes(c, c - EPS)           # the failing side passes: boundary below L - 2 ps
    assert not constraint.probe_passes(c + EPS, c + EPS)     # the passing side fails: boundary above L + 2 ps
    assert not constraint.probe_passes(np.inf, np.inf)


@pytest.mark.parametrize("cap", ["points", "rounds", "default"])
def test_refine_stops_at_the_cap_with_the_miss_recorded(monkeypatch, cap):
    """On a surface with a step the axis cannot hold (_step, 23 ps on the clock's axis) the refinement
    inserts until its cap: AXIS_POINTS on the axis (4 here), REFINE_ROUNDS rounds (1 here), or both
    defaults (9 points); the probes that still miss are recorded with the table, the axis, the interval
    and both push-outs, the cap they reached named; the data axis, linear, keeps its 3 shipped points."""
    if cap == "points":
        monkeypatch.setattr(constraint, "AXIS_POINTS", 4)
    if cap == "rounds":
        monkeypatch.setattr(constraint, "REFINE_ROUNDS", 1)
    specs, log = _shipped_specs(), []
    grids = constraint.refine_tables(_ctx(), specs, _fake_runs(_step, log))
    g = grids[(0, 0)]
    expect = {"points": 4, "rounds": 4, "default": constraint.AXIS_POINTS}[cap]
    assert len(g.axes[0]) == expect and g.axes[1] == SHIPPED
    rounds = {int(n[len("constraint_probe"):]) for n, _ in log if n.startswith("constraint_probe") and "_" not in n[16:]}
    assert max(rounds) <= constraint.REFINE_ROUNDS + 1
    misses = g.misses()
    assert misses and all(p.axis == 0 and p.lo < 23e-12 < p.hi for p in misses), [p.describe() for p in misses]
    why = {"points": "cap: 4 points on related_pin_transition", "rounds": "cap: 1 refining rounds",
           "default": f"cap: {constraint.AXIS_POINTS} points on related_pin_transition"}[cap]
    assert {p.outcome for p in misses} == {why}
    rows = pd.DataFrame([{**constraint.KIND.describe(s), **s.result} for s in constraint.probe_records(grids)])
    held = constraint.cap_misses(rows)
    assert len(held) == len(misses) and set(held.table) == {"rise_constraint"}
    assert all(r.startswith("related_pin_transition ") and "push-out" in r for r in held.probe)


def test_judged_points_are_midpoints_of_the_final_axes():
    """The verification stage (check.verify.sequential.judged) judges a refined table at geometric midpoints
    of its own final index (first and last interval among them, 3 per axis at most): never an index value,
    never a probe's point on that axis."""
    from jaggedpin.check.verify import sequential
    specs = _shipped_specs()
    grids = constraint.refine_tables(_ctx(), specs, _fake_runs(_curved, []))
    g = grids[(0, 0)]
    for axis in (0, 1):
        index = g.axes[axis]
        values = sequential.judged(index)
        mids = [np.sqrt(a * b) for a, b in zip(index[:-1], index[1:])]
        assert len(values) == min(sequential.CONSTRAINT_POINTS, len(mids))
        assert values[0] == pytest.approx(mids[0], rel=1e-12, abs=0) and values[-1] == pytest.approx(mids[-1], rel=1e-12, abs=0)
        assert all(any(np.isclose(v, m, rtol=1e-12, atol=0) for m in mids) for v in values)
        seen = list(index) + [p.point[axis] for p in g.probes if p.axis == axis]
        assert not any(np.isclose(v, x, rtol=1e-9, atol=0) for v in values for x in seen), (values, seen)
    assert len(g.axes[0]) > 3       # the case refines: the clock's axis is curved


def test_build_writes_each_table_on_its_own_index(monkeypatch, tmp_path):
    """The kind end to end without ngspice (its runs answered by _fake_runs): prepare refines the rise
    table (curved along the clock's slew) and keeps the fall table (bilinear) on the shipped grid; the
    runner keeps every point's own run and runs nothing again; build writes each table on its own index,
    the shipped points on it, and the Liberty written and read back carries both indexes.  Every probe
    is a row of the points (role "probe") with its two push-outs and outcome."""
    from jaggedpin.characterize import runner
    from jaggedpin.liberty import write as lw
    from jaggedpin.liberty.read import read_models
    from jaggedpin.model import Cell, Pin

    surfaces = {True: _curved, False: _bilinear}            # by data edge (rise_constraint, fall_constraint)
    specs = [constraint.ConstraintSpec(0, si, "setup_rising", "D", "CLK", "Q", rising, int(rising), int(rising), i, j,
                                       cs, ds, 1e-15, 0, SHIPPED[0])
             for si, rising in enumerate((True, False)) for i, cs in enumerate(SHIPPED) for j, ds in enumerate(SHIPPED)]

    def runs(batch, name):
        out = []
        for s in batch:
            f = _push(surfaces[s.data_rising](s.slew, s.data_slew), True)(s.offset)
            out.append({"delay": 400e-12 * (1 + f / 100) if f < 200 else np.inf, "kept": f < 200,
                        "offset_measured": s.offset})
        return out
    monkeypatch.setattr(constraint.Constraint, "run_batch", lambda self, ctx, batch, simulate, name: runs(batch, name))

    def no_sweep(*a, **k):
        raise AssertionError("the runner ran a point the search had measured")
    monkeypatch.setattr(runner, "simulate", no_sweep)
    ctx = _ctx()
    rows, _ = runner.run(ctx, constraint.KIND, specs)
    plan = constraint.Plan(specs, {"grids": {0: {"group": "setup_rising", "pin": "D", "related_pin": "CLK",
                                                 "shipped": (SHIPPED, SHIPPED)}}})
    cell = Cell(CELL, 10.0, pins={"CLK": Pin("CLK", "input", capacitance=1e-15), "D": Pin("D", "input", capacitance=1e-15)})
    constraint.KIND.build(ctx, plan, rows, cell)
    (tg,) = cell.pins["D"].timing
    rise, fall = tg.tables["rise_constraint"], tg.tables["fall_constraint"]
    assert len(rise.index_1) > 3 and rise.index_2 == SHIPPED and (fall.index_1, fall.index_2) == (SHIPPED, SHIPPED)
    assert all(x in rise.index_1 for x in SHIPPED)
    for tab, surface in ((rise, _curved), (fall, _bilinear)):
        v = np.array(tab.values)
        truth = np.array([[surface(x, y) for y in tab.index_2] for x in tab.index_1])
        assert np.all(v >= truth) and np.all(v - truth <= constraint.RESOLUTION)     # the passing ends
    probes = rows[rows.role == "probe"]
    assert len(probes) and set(probes.outcome) <= {"pass", "inserted"}
    assert probes.push_minus.notna().all() and probes.push_plus.notna().all()
    header = ctx.header
    path = tmp_path / "x.lib"
    lw.write_library([cell], header, path, "x")
    back = next(tg for tg in read_models(path)[0].pins["D"].timing if tg.timing_type == "setup_rising")
    for name, tab in (("rise_constraint", rise), ("fall_constraint", fall)):
        got = back.tables[name]
        assert np.allclose(got.index_1, tab.index_1, rtol=1e-6, atol=0) and np.allclose(got.index_2, tab.index_2, rtol=1e-6, atol=0)


# --- the run --------------------------------------------------------------------------------------

def _spec(group="setup_rising", rising=True, offset=100e-12, slew=0.5e-9, data_slew=1.5e-9):
    captured = int(rising) if group == "setup_rising" else int(not rising)
    return constraint.ConstraintSpec(0, 0, group, "D", "CLK", "Q", rising, captured, captured, 0, 0, slew, data_slew,
                                     1e-15, 0, 0.01e-9, offset=offset)


@pytest.mark.parametrize("group", constraint.GROUPS)
@pytest.mark.parametrize("rising", [True, False], ids=["data-rise", "data-fall"])
def test_schedule_puts_the_data_edge_at_the_offset(group, rising):
    """The constrained data edge's 50% crossing sits `offset` before (setup) or after (hold) the clock's,
    for a positive and a negative offset; the data's other edges and the preload end before it."""
    header = kit.header(LIB, CORNER)
    for offset in (150e-12, -80e-12):
        s = _spec(group, rising, offset)
        sc = constraint.schedule(header, s)
        d50 = sc.data + sc.dramp * header.input_threshold_pct_rise / 100
        assert (sc.c50 - d50 if group == "setup_rising" else d50 - sc.c50) == pytest.approx(offset, abs=1e-15)
        assert sc.data >= sc.early + constraint.ramp_for(header, s.data_slew, not rising) and sc.early >= sc.fall + sc.pre
        passing, failing = constraint.ends(header, s)
        assert passing == -failing and passing > sc.dramp / 2


def test_third_and_midpoint_on_the_log_scale():
    """A probe runs at one third of its interval on the log scale; a miss inserts the geometric midpoint."""
    assert constraint.third(10e-12, 1000e-12) == pytest.approx(10e-12 * 100 ** (1 / 3), rel=1e-12, abs=0)
    assert constraint.midpoint(10e-12, 1000e-12) == pytest.approx(100e-12, rel=1e-12, abs=0)


def test_guess_is_bilinear():
    """A new point's first guess from the table so far is exact on a + b x + c y + d x y."""
    f = lambda x, y: 3e-12 + 0.2 * x - 0.1 * y + 1e8 * x * y   # noqa: E731
    g = constraint.Grid(_spec(), (list(SHIPPED), list(SHIPPED)), {(x, y): f(x, y) for x in SHIPPED for y in SHIPPED})
    for x, y in ((70e-12, 900e-12), (1400e-12, 20e-12)):     # off the grid on both axes, the last interval too
        assert g.value(x, y) == pytest.approx(f(x, y), rel=1e-9, abs=0)


# --- the gate against the shipped tables ---------------------------------------------------------------

def _points(shipped_ps: list[float], ours_ps: list[float], group="setup_rising", table="rise_constraint"):
    return pd.DataFrame({"corner": CORNER, "cell": CELL, "netlist": "rc", "timing_type": group, "table": table,
                         "shipped": np.array(shipped_ps) * 1e-12, "ours": np.array(ours_ps) * 1e-12})


@pytest.mark.parametrize("shipped,delta,expected", [
    pytest.param(200.0, 20.0 - 0.02, "pass", id="constraint-10%-of-200ps-just-inside-passes"),
    pytest.param(200.0, 20.0 + 0.02, "FAIL", id="constraint-10%-of-200ps-just-past-fails"),
    pytest.param(200.0, -20.0 - 0.02, "FAIL", id="constraint-10%-of-200ps-just-past-below-fails"),
    pytest.param(-300.0, 30.0 - 0.03, "pass", id="constraint-10%-of-negative-300ps-inside-passes"),
    pytest.param(-300.0, -30.0 - 0.03, "FAIL", id="constraint-10%-of-negative-300ps-past-fails"),
    pytest.param(50.0, 10.0 - 0.01, "pass", id="constraint-10ps-under-100ps-just-inside-passes"),
    pytest.param(50.0, 10.0 + 0.01, "FAIL", id="constraint-10ps-under-100ps-just-past-fails"),
    pytest.param(-50.0, -10.0 - 0.01, "FAIL", id="constraint-10ps-under-100ps-below-just-past-fails"),
])
def test_constraint_gate(shipped, delta, expected):
    """median |error| over its allowance: 10% of the shipped value, or 10 ps under 100 ps in magnitude."""
    pts = _points([shipped] * 3, [shipped + delta] * 3)
    v = accuracy.constraint_verdicts(pts, left=[], margin=0.05)
    assert [x.status for x in v] == [expected], [x.figure_text for x in v]
    assert v[0].gate == "constraint/setup_rising/rise"


def test_constraint_gate_one_table_of_four_fails():
    """Four tables, one just past: only its verdict fails, each under its own group and edge."""
    pts = pd.concat([_points([200.0] * 3, [210.0] * 3, g, t) for g in constraint.GROUPS for t in accuracy.CONSTRAINT_TABLES]
                    + [], ignore_index=True)
    pts.loc[(pts.timing_type == "hold_rising") & (pts.table == "fall_constraint"), "ours"] = 221e-12
    vs = {x.gate: x.status for x in accuracy.constraint_verdicts(pts, left=[], margin=0.05)}
    assert vs == {"constraint/setup_rising/rise": "pass", "constraint/setup_rising/fall": "pass",
                  "constraint/hold_rising/rise": "pass", "constraint/hold_rising/fall": "FAIL"}


# --- the off-grid +-5 ps gate ------------------------------------------------------------------------

def _held(err_ps: list[float], group="setup_rising", table="rise_constraint"):
    n = len(err_ps)
    return pd.DataFrame({"cell": CELL, "pin": "D", "related_pin": "CLK", "timing_sense": "", "timing_type": group,
                         "table": table, "input_edge": "rise", "slew": np.linspace(20e-12, 800e-12, n),
                         "load": 100e-12, "liberty": 100e-12, "spice": 100e-12 - np.array(err_ps) * 1e-12,
                         "err_pct": np.nan, "err_ps": err_ps, "failure": ""})


@pytest.mark.parametrize("err,expected", [
    pytest.param(5.0 - EPS, "pass", id="offgrid-constraint-4.9ps-passes"),
    pytest.param(5.0 + EPS, "FAIL", id="offgrid-constraint-5.1ps-fails"),
    pytest.param(-5.0 + EPS, "pass", id="offgrid-constraint-minus-4.9ps-passes"),
    pytest.param(-5.0 - EPS, "FAIL", id="offgrid-constraint-minus-5.1ps-fails"),
    pytest.param(np.inf, "FAIL", id="offgrid-constraint-no-boundary-fails"),
])
def test_offgrid_constraint_gate(err, expected):
    """The worst |file - ngspice's boundary| of a setup or hold table at off-grid points within 5 ps,
    judged in ps (not %), with its group in the gate's name."""
    v = playback.offgrid_verdicts(_held([0.5, err, -1.0]), CORNER, "rc", left=[], margin=0.05)
    assert [(x.gate, x.status) for x in v] == [("offgrid/CLK->D/setup_rising/rise_constraint", expected)]
    assert v[0].bound == bounds.OFFGRID_CONSTRAINT


def test_offgrid_constraint_gate_one_group_fails():
    """setup and hold of the same edge are two gates: hold just past fails alone."""
    rows = pd.concat([_held([1.0, 4.9]), _held([1.0, 5.1], "hold_rising")], ignore_index=True)
    vs = {x.gate: x.status for x in playback.offgrid_verdicts(rows, CORNER, "rc", left=[], margin=0.05)}
    assert vs == {"offgrid/CLK->D/setup_rising/rise_constraint": "pass",
                  "offgrid/CLK->D/hold_rising/rise_constraint": "FAIL"}


def test_runner_keeps_what_the_search_measured(monkeypatch):
    """characterize.runner.run: a point whose kind knows its measurement (the search's own run at the
    offset found: Constraint.known) is kept as measured and never simulated again; the others are."""
    from jaggedpin.characterize import runner

    class Kind:
        def prepare(self, ctx, specs, simulate, record):
            specs[0].result = {"delay": 1e-10}

        def known(self, s):
            return s.result

        def describe(self, s):
            return {"n": s.n}

        def measure(self, ctx, s, plot):
            return {"delay": plot}

        def retry(self, ctx, s, m, e):
            return None

    ran = []

    def fake(ctx, kind, specs, name, stats):
        ran.extend(s.n for s in specs)
        return type("R", (), {"plots": [2e-10] * len(specs), "seconds": 0.0})()
    monkeypatch.setattr(runner, "simulate", fake)
    specs = [type("S", (), {"n": n, "result": None})() for n in range(3)]
    ctx = type("C", (), {"cell": "x", "netlist_kind": "rc", "log": lambda self, *a: None})()
    rows, _ = runner.run(ctx, Kind(), specs)
    assert ran == [1, 2] and list(rows.delay) == [1e-10, 2e-10, 2e-10] and list(rows.n) == [0, 1, 2]


def test_left_out_row_of_a_constraint_miss_reads_back():
    """written.left_out_rows on a setup table that misses the shipped one and an off-grid setup point
    that misses by 5.5 ps: the row names each gate with its figure, unit, bound and note (the signed
    median; the file's value and ngspice's), and GAPS.md's parser reads the same misses back."""
    from jaggedpin.report import gaps, written
    model = gaps.model_id(LIB, CORNER, "rc", "dfxtp_1")
    miss = bounds.Verdict("constraint/x", "c", 216.0, bounds.CONSTRAINT, "FAIL",
                          detail="median |error| 26.4 ps, signed +26.4 ps, 9 points", model=model,
                          gate="constraint/setup_rising/rise")
    og = bounds.Verdict("offgrid/x", "o", 5.48, bounds.OFFGRID_CONSTRAINT, "FAIL",
                        detail="file 180.6 ps, ngspice 175.1 ps at clock 307 ps, data 1308 ps", model=model,
                        gate="offgrid/CLK->D/setup_rising/rise_constraint")
    (row,) = written.left_out_rows([miss, og], "a test", left=[])
    misses = row.split(" | ")[1]
    assert misses == ("constraint/setup_rising/rise 216% (signed median +26.4 ps) > 100%; "
                      "offgrid/CLK->D/setup_rising/rise_constraint 5.48ps (file 180.6 ps, ngspice 175.1 ps) > 5ps"), misses
    back = gaps._misses(misses, "a test")
    assert [(m.gate, m.value, m.unit, m.bound) for m in back] == [
        ("constraint/setup_rising/rise", 216.0, "%", 100.0), ("offgrid/CLK->D/setup_rising/rise_constraint", 5.48, "ps", 5.0)]
