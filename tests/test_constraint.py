"""Setup and hold (arcs/constraint.py, check/setup_hold.py, report.accuracy.constraint_verdicts): the
search on a known boundary, the run's schedule against its own waveforms, the grid, and each gate
just past and just inside its bound on both sides (no build needed; `-k constraint`).

References: hand-made monotone push-out curves with a known boundary (the search must find it within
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


def _grid_specs(header, boundary):
    """A synthetic cell's searches: one group and edge on the refined 8x8 grid; boundary(cs, ds) in s."""
    axis = constraint.refine([10e-12, 500e-12, 1500e-12])
    grid = [10e-12, 500e-12, 1500e-12]
    return [constraint.ConstraintSpec(0, 0, "setup_rising", "D", "CLK", "Q", True, 1, 1, i, j, cs, ds, 1e-15,
                                      max(constraint._depth(cs, grid), constraint._depth(ds, grid)), axis[0])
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


@pytest.mark.parametrize("kink", [0.0, 120e-12, -300e-12], ids=["smooth", "guess-misses-low", "guess-misses-high"])
def test_search_finds_every_point_and_keeps_its_run(kink):
    """search() on a synthetic boundary (bilinear, plus at one depth-3 point a step of `kink` that its
    guess cannot see): every point's bracket holds the boundary within RESOLUTION, its passing end on
    the passing side, and the run there is the one kept (`measured`, what `known` hands the sweep);
    a guess that misses is widened, never more than WIDEN_ROUNDS + 1 times."""
    header = kit.header(LIB, CORNER)
    odd = (4, 3)        # (500 ps, 307 ps): a depth-3 point
    bilinear = lambda cs, ds: 50e-12 + 0.05 * cs + 0.08 * ds   # noqa: E731
    specs = _grid_specs(header, None)
    axis = constraint.refine([10e-12, 500e-12, 1500e-12])
    boundary = lambda cs, ds: bilinear(cs, ds) + (kink if (cs, ds) == (axis[odd[0]], axis[odd[1]]) else 0.0)  # noqa: E731
    log = []
    ctx = type("Ctx", (), {"header": header, "cell": CELL, "netlist_kind": "rc", "log": lambda self, *a: None})()
    constraint.search(ctx, specs, _fake_runs(boundary, log))
    for s in specs:
        p, q = s.found[constraint.PUSH_OUT_PCT]
        b = boundary(s.slew, s.data_slew)
        assert q < b <= p and p - q <= constraint.RESOLUTION, (s.i_slew, s.i_load, p, q, b)
        assert p in s.measured and np.isfinite(s.measured[p]["delay"])
    wider = [n for n, _ in log if "wider" in n]
    assert len({n for n in wider}) <= 2 * (constraint.WIDEN_ROUNDS + 1)
    assert (not wider) == (kink == 0.0), log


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


def test_refined_axis():
    """The shipped axis (10, 500, 1500 ps) with its midpoints, every interval of that halved but the
    first, and 188-500 ps halved once more: 9 points, the shipped ones among them (the comparison reads
    them), each with its depth (the order of the searches)."""
    shipped = [10e-12, 500e-12, 1500e-12]
    axis = constraint.refine(shipped)
    m, h = np.sqrt(10 * 500), np.sqrt(500 * 1500)
    q = np.sqrt(m * 500)
    assert np.allclose(np.array(axis) * 1e12, [10, m, q, np.sqrt(q * 500), 500, np.sqrt(500 * h), h,
                                               np.sqrt(h * 1500), 1500])
    assert [constraint._depth(x, shipped) for x in axis] == [0, 1, 2, 3, 0, 2, 1, 2, 0]


def test_guess_is_bilinear():
    """A midpoint's first guess from the points found around it is exact on a + b x + c y + d x y."""
    f = lambda x, y: 3e-12 + 0.2 * x - 0.1 * y + 1e8 * x * y   # noqa: E731
    xs, ys = [10e-12, 500e-12, 1500e-12], [10e-12, 500e-12, 1500e-12]
    found = {(0, 0, x, y): f(x, y) for x in xs for y in ys}
    for x, y in ((70e-12, 900e-12), (1400e-12, 20e-12)):     # off the grid on both axes, the last interval too
        s = _spec(slew=x, data_slew=y)
        assert constraint._neighbours(found, s) == pytest.approx(f(x, y), rel=1e-9)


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
