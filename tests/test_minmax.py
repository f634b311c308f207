"""Every worst, least or greatest value of issue 46's list, on unequal inputs given in both orders: each
test fails when that min and max change places (or idxmin and idxmax, argmin and argmax, an ascending
order and a descending one).

The sites and their tests:
- check.tools.clock_to_q_verdicts: the worst |error| of a flop's paths and the path it names
  (test_clock_to_q_worst_path);
- studies.effort.gates (holdout_verdicts): the held-out point named as the fit's worst
  (test_holdout_names_the_worst_point);
- tests/plant.py, the stack fault's verdicts (effort_verdicts: the smaller |delay change| over f, the
  other pin whose g moved most) and their inputs (compare_fits: the delay's least and greatest change
  over f, the tolerance the larger of the fit's and the held-out error):
  test_fault_delay_move_is_the_smaller_end, test_fault_most_names_the_pin_that_moved_most,
  test_compare_fits_ends_and_tolerance;
- model.limits (max_capacitance the first row to reach default_max_transition, max_transition the largest
  row there, the tables' common load range, an input's largest slew): tests/test_limits.py; no kind's build
  sets a limit (test_no_kind_sets_a_limit);
- arcs.combinational: a table point the slowest side state (grid_tables, test_table_point_is_the_slowest_state),
  the spread across side states (state_spread_pct, test_state_spread_slowest_over_fastest);
- arcs.capacitance.pin_capacitances and arcs.clock_to_output's build: a pin's capacitance the greatest
  over side states (test_pin_capacitance_is_the_largest_state, test_flop_pin_capacitance_is_the_largest_state);
- check.compare.worst_table: the largest value point by point over an arc's groups
  (test_worst_table_is_the_pointwise_largest);
- check.verify.timing and check.playback: ngspice's value at a point the slowest side state (rows,
  test_playback_takes_the_slowest_state) and each arc's worst point (worst_by_arc, test_worst_by_arc);
- studies.corners.pin_order: the related pins fastest first (test_pin_order_fastest_first);
- check.chains.summary: the worst |error| with its sign (test_chains_summary_worst).
The findings' own (report.findings: ranked, lever, rise_fall, side_state_spread) are in tests/test_findings.py.

References: models, grids and frames written here with values chosen so that every pair differs; the
kit's tt header (kit.header) for the playback's input ramps.
"""
from __future__ import annotations

import json
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

import plant
from jaggedpin import kit
from jaggedpin.arcs import clock_to_output, combinational, three_state
from jaggedpin.arcs.base import Plan
from jaggedpin.arcs.capacitance import pin_capacitances
from jaggedpin.characterize.grids import Grid
from jaggedpin.characterize.ports import CellPorts
from jaggedpin.check import chains, compare, playback, tools
from jaggedpin.check.verify import timing as vtiming
from jaggedpin.model import Cell, Pin, Table, TimingGroup, cell_to_dict
from jaggedpin.paths import out_dir
from jaggedpin.studies import corners, effort

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
PS, FF_ = 1e-12, 1e-15
ORDERS = pytest.mark.parametrize("reverse", [False, True], ids=["as-written", "reversed"])


def near(x):
    """pytest.approx on relative terms only: its default absolute tolerance, 1e-12, would take any two
    values in ps or fF for equal."""
    return pytest.approx(x, rel=1e-9, abs=0)


def _order(items, reverse: bool) -> list:
    items = list(items)
    return items[::-1] if reverse else items


# --- check.tools: clock-to-Q, the worst path of a flop -------------------------------------------------

@ORDERS
def test_clock_to_q_worst_path(reverse):
    """One flop cell on two Q paths, ours 2% over the shipped on q[0] and 15% under on q[1] (rc bound 10%):
    the verdict's figure is 15 (FAIL) and names q[1], whichever path comes first."""
    cell = f"{LIB}__dfxtp_2"
    rows = [tools.ClockToQRow(port, "rise", f"u{k}", cell, "rise", 300 * PS * r, 300 * PS, 300 * PS * r, 300 * PS)
            for k, (port, r) in enumerate([("q[0]", 1.02), ("q[1]", 0.85)])]
    vs = tools.clock_to_q_verdicts("t/counter4", _order(rows, reverse), "rc", LIB, CORNER, "counter4", left=[])
    # the flop's fall edge has no path here: a NaN verdict that FAILs (check.tools, issue 46)
    assert [(v.gate, v.status) for v in vs if v.gate.endswith("/fall")] == [("clk-to-q/counter4/fall", "FAIL")]
    vs = [v for v in vs if v.gate.endswith("/rise")]
    assert len(vs) == 1
    v = vs[0]
    assert v.figure == pytest.approx(15.0) and v.status == "FAIL", v
    assert "worst q[1] rise" in v.detail and "(-15.0%)" in v.detail, v.detail


# --- studies.effort: the held-out point the fit misses most ----------------------------------------------

@ORDERS
def test_holdout_names_the_worst_point(reverse):
    """Held-out errors +1% at f=10 and -4% at f=20: the verdict names -4.00% at f=20 in either order."""
    errs = dict(_order([("10", 1.0), ("20", -4.0)], reverse))
    fits = pd.DataFrame([{"cell": f"{LIB}__inv_1", "pin": "A", "edge": "rise", "holdout_err_pct": json.dumps(errs),
                          "holdout_max_err_pct": 4.0, "holdout_f": [10.0, 20.0]}])
    v = effort.holdout_verdicts(fits, LIB, CORNER)[0]
    assert v.detail == "-4.00% at f=20", v.detail


# --- tests/plant.py: the stack fault's verdicts and their inputs ------------------------------------------

def _fault_compare(delay_ends: tuple[float, float], others: list[tuple[str, str, float]]) -> pd.DataFrame:
    """D fall moved 30% in g, its delay from delay_ends[0] to delay_ends[1] % over f; the other (pin, edge,
    g move %) rows each moved 30% in delay; tolerance 2%."""
    rows = [{"pin": "D", "edge": "fall", "g": 2.0, "g_fault": 2.6, "g_change_pct": 30.0,
             "delay_change_min_pct": delay_ends[0], "delay_change_max_pct": delay_ends[1], "tolerance_pct": 2.0}]
    for pin, edge, m in others:
        rows.append({"pin": pin, "edge": edge, "g": 2.0, "g_fault": 2.0 * (1 + m / 100), "g_change_pct": m,
                     "delay_change_min_pct": 30.0, "delay_change_max_pct": 30.0, "tolerance_pct": 2.0})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("ends", [(1.9, 5.0), (-5.0, -1.9)], ids=["+1.9-to-+5", "-5-to--1.9"])
def test_fault_delay_move_is_the_smaller_end(ends):
    """The delay moved by 1.9% at one end of f and 5% at the other (tolerance 2%): the figure is 1.9, a FAIL,
    whichever end (least or greatest change) is the smaller move."""
    vs = plant.effort_verdicts(_fault_compare(ends, [("A", "fall", 1.0)]), "D", LIB, CORNER, rows=[], margin=0.05)
    d = next(v for v in vs if v.gap_id.endswith("/delay"))
    assert d.figure == pytest.approx(1.9) and d.status == "FAIL", d


@ORDERS
def test_fault_most_names_the_pin_that_moved_most(reverse):
    """D fall's g moved 30%; A rise's -30.1%, B fall's +5%, C fall's 0: the faulted pin did not move most,
    a FAIL naming A (its |move| the greatest, not B's larger signed move), in either row order."""
    others = _order([("A", "rise", -30.1), ("B", "fall", 5.0), ("C", "fall", 0.0)], reverse)
    vs = plant.effort_verdicts(_fault_compare((30.0, 30.0), others), "D", LIB, CORNER, rows=[], margin=0.05)
    most = next(v for v in vs if v.gap_id.endswith("/most"))
    assert most.status == "FAIL" and "g moved most on pin A" in most.message, most
    assert most.bound.value == pytest.approx(30.1)


@ORDERS
def test_compare_fits_ends_and_tolerance(reverse):
    """One pin whose faulted delay moves +1%, +4% and -2% over three f: the least change -2%, the greatest
    +4%; the tolerance the larger of the fit's error (0.5%) and the held-out one (1.5%), or with the two
    exchanged, in either order of the points."""
    f = [1.0, 2.0, 4.0]
    moves = [1.0, 4.0, -2.0]
    gp = pd.DataFrame([{"pin": "A", "edge": "fall", "f": x, "delay": 100 * PS} for x in f])
    bp = pd.DataFrame(_order([{"pin": "A", "edge": "fall", "f": x, "delay": 100 * PS * (1 + m / 100)}
                              for x, m in zip(f, moves)], reverse))
    fit_err, held = (1.5, 0.5) if reverse else (0.5, 1.5)
    good = pd.DataFrame([{"pin": "A", "output": "Y", "edge": "fall", "g": 2.0, "p": 4.0,
                          "fit_max_err_pct": fit_err, "holdout_max_err_pct": held}])
    bad = pd.DataFrame([{"pin": "A", "output": "Y", "edge": "fall", "g": 2.2, "p": 4.0}])
    r = plant.compare_fits(good, bad, gp, bp, {"A": 2 * FF_}, {"A": 2 * FF_}).iloc[0]
    assert r.delay_change_min_pct == pytest.approx(-2.0) and r.delay_change_max_pct == pytest.approx(4.0)
    assert r.tolerance_pct == pytest.approx(1.5)


# --- arcs: no kind sets a pin limit (model.limits reads them off the finished tables) ----------------------
#
# The rule's own min and max (the first row to reach, the largest row, the common load range, the largest
# input slew) are tested in tests/test_limits.py, on unequal inputs in both orders.

GRIDS = [   # (key, slew end, load end)
    (("Y", "A"), 1.5e-9, 0.2e-12),
    (("Z", "A"), 0.75e-9, 0.05e-12),
    (("Y", "B"), 0.5e-9, 0.1e-12),
]


def _grids(reverse: bool) -> dict:
    return {k: Grid([5 * PS, s], [0.5 * FF_, c]) for k, s, c in _order(GRIDS, reverse)}


def _pins() -> dict[str, Pin]:
    return {"A": Pin("A", "input"), "B": Pin("B", "input"), "Y": Pin("Y", "output"), "Z": Pin("Z", "output")}


def _assert_no_limits(cell: Cell) -> None:
    assert all(p.max_transition is None and p.max_capacitance is None for p in cell.pins.values())


def _cin_rows(cin: dict[str, list[float]]) -> pd.DataFrame:
    """Rows of two side states on the shipped grid: cin_<pin>_<edge> per state as given (F)."""
    rows = []
    for state in (0, 1):
        row = {"grid": "liberty", "on_shipped": True, "arc": 0, "state": state}
        row.update({col: v[state] for col, v in cin.items()})
        rows.append(row)
    return pd.DataFrame(rows)


FLOP_CIN = {"cin_A_rise": [2 * FF_, 3 * FF_], "cin_A_fall": [3.5 * FF_, 2.5 * FF_],
            "cin_B_rise": [1 * FF_, 1.5 * FF_], "cin_B_fall": [1.5 * FF_, 1 * FF_]}


@ORDERS
@pytest.mark.parametrize("kind", [combinational.KIND, three_state.KIND, clock_to_output.KIND], ids=lambda k: k.name)
def test_no_kind_sets_a_limit(kind, reverse):
    """Each kind's build (no arcs) leaves every pin limit unset, whatever its grids' ends: the limits are
    read once, off the cell's finished tables (characterize.cell, model.limits)."""
    cell = Cell("c", pins=_pins())
    ctx = SimpleNamespace(ff=SimpleNamespace(ff=None, clock="A", rising=True),
                          ports=SimpleNamespace(inputs=["A", "B"], outputs=["Y", "Z"]))
    kind.build(ctx, Plan([], {"arcs": [], "grids": _grids(reverse)}), _cin_rows(FLOP_CIN), cell)
    _assert_no_limits(cell)


@ORDERS
def test_flop_pin_capacitance_is_the_largest_state(reverse):
    """A flop's input capacitance per edge: the median per side state, the largest state (A rise 3 fF of
    2 and 3, fall 3.5 fF of 3.5 and 2.5; B 1.5 fF both edges), with the states' rows in either order."""
    cin = {col: _order(v, reverse) for col, v in FLOP_CIN.items()}
    cell = Cell("c", pins=_pins())
    ctx = SimpleNamespace(ff=SimpleNamespace(ff=None, clock="A", rising=True),
                          ports=SimpleNamespace(inputs=["A", "B"], outputs=["Y", "Z"]))
    clock_to_output.KIND.build(ctx, Plan([], {"arcs": [], "grids": {}}), _cin_rows(cin), cell)
    a, b = cell.pins["A"], cell.pins["B"]
    assert (a.rise_capacitance, a.fall_capacitance) == near((3 * FF_, 3.5 * FF_))
    assert (b.rise_capacitance, b.fall_capacitance) == near((1.5 * FF_, 1.5 * FF_))
    assert a.capacitance == near(3.25 * FF_)


@ORDERS
def test_pin_capacitance_is_the_largest_state(reverse):
    """pin_capacitances: per (arc, state, input edge) the median over the points, the largest state per
    edge: A's state 0 rises at 2 fF and falls at 3 fF, state 1 the other way round: 3 fF on both edges;
    the rows in either order."""
    rows = []
    for state, (rise, fall) in enumerate([(2 * FF_, 3 * FF_), (3 * FF_, 2 * FF_)]):
        for rising, c in ((True, rise), (False, fall)):
            for k in range(3):      # three points; their median is c
                rows.append({"grid": "liberty", "on_shipped": True, "related_pin": "A", "arc": 0, "state": state,
                             "input_rising": rising, "cin": c * (1 + 0.01 * (k - 1))})
    got = pin_capacitances(pd.DataFrame(_order(rows, reverse)))
    assert got == {"A": near((3 * FF_, 3 * FF_))}


# --- arcs.combinational: the slowest side state per point, the spread across states ---------------------

def _state_rows(values: list[tuple[float, float]], reverse: bool) -> pd.DataFrame:
    """Two points (i_load 0 and 1) of one output edge, two side states; values[state] = (delay at load 0,
    delay at load 1) in ps; transition = delay / 2."""
    rows = [{"out_rising": False, "i_slew": 0, "i_load": j, "state": s, "delay": d * PS, "transition": d * PS / 2}
            for s, ds in enumerate(values) for j, d in enumerate(ds)]
    return pd.DataFrame(_order(rows, reverse))


@ORDERS
def test_table_point_is_the_slowest_state(reverse):
    """State 0 at 100 then 180 ps, state 1 at 125 then 150 ps: the table holds 125 and 180 ps (each point's
    slowest state), its transition half of it; the rows in either order."""
    g = Grid([10 * PS], [1 * FF_, 2 * FF_])
    tabs = combinational.grid_tables(_state_rows([(100, 180), (125, 150)], reverse), lambda e: g, "c A->Y")
    assert tabs["cell_fall"].values == [[near(125 * PS), near(180 * PS)]]
    assert tabs["fall_transition"].values == [[near(62.5 * PS), near(90 * PS)]]


@ORDERS
def test_state_spread_slowest_over_fastest(reverse):
    """(slowest - fastest) / fastest per point, the median over the points: 25% at load 0 (125 over 100)
    and 20% at load 1 (180 over 150): 22.5%, the rows in either order."""
    assert combinational.state_spread_pct(_state_rows([(100, 180), (125, 150)], reverse)) == pytest.approx(22.5)


# --- check.compare: an arc's worst table over its groups ------------------------------------------------

@ORDERS
def test_worst_table_is_the_pointwise_largest(reverse):
    """Two groups of A->Y (xnor2's two senses), each larger at some points: the worst table is the larger
    value at every point, whichever group comes first."""
    ix1, ix2 = [1e-11, 2e-11], [1e-15, 2e-15]
    a = TimingGroup("A", "positive_unate",
                    tables={"cell_rise": Table("delay", ix1, ix2, [[1 * PS, 4 * PS], [3 * PS, 2 * PS]])})
    b = TimingGroup("A", "negative_unate",
                    tables={"cell_rise": Table("delay", ix1, ix2, [[2 * PS, 3 * PS], [1 * PS, 4 * PS]])})
    m = Cell("c", pins={"Y": Pin("Y", "output", timing=_order([a, b], reverse))})
    t = compare.worst_table(m, "Y", "A", "cell_rise")
    assert np.allclose(t.values, [[2 * PS, 4 * PS], [3 * PS, 4 * PS]], rtol=0, atol=1e-18)


# --- check.playback: ngspice's slowest state, each arc's worst point -------------------------------------

@ORDERS
def test_playback_takes_the_slowest_state(reverse):
    """a21oi_1's B1 arc, sensitised by three side states (A1 A2 = 00, 01, 10), planned by the verification
    stage (check.verify.timing.plan) and its runs' results written here, the states at 100, 120 and 150 ps
    (or 150, 120, 100): each point's ngspice value is the slowest state's, 150 ps, which the file's table
    (150 ps everywhere) meets exactly."""
    cell = "x__a21oi_1"
    ix1, ix2 = [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13]
    flat = Table("delay", ix1, ix2, [[150 * PS] * 3] * 3)
    tables = {n: flat for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    model = Cell(cell, pins={"A1": Pin("A1", "input"), "A2": Pin("A2", "input"), "B1": Pin("B1", "input"),
                             "Y": Pin("Y", "output", function="!((A1&A2)|B1)",
                                      timing=[TimingGroup("B1", "negative_unate", tables=tables)])})
    delays = _order([100 * PS, 120 * PS, 150 * PS], reverse)
    bench = SimpleNamespace(model=model, outputs=["Y"], inputs=["A1", "A2", "B1"])
    runs, asks = vtiming.plan(bench)
    states = sorted({json.dumps(r.side, sort_keys=True) for r in runs})
    assert len(states) == 3
    results = {r.key: {"delay": delays[states.index(json.dumps(r.side, sort_keys=True))],
                       "transition": delays[states.index(json.dumps(r.side, sort_keys=True))],
                       "out_rising": not r.rising} for r in runs}
    rows = vtiming.rows(bench, asks, results)
    assert len(rows) and set(rows.table) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    assert (rows.states == 3).all()
    assert np.allclose(rows.spice, 150 * PS, rtol=0, atol=1e-18), rows.spice.unique()
    assert np.allclose(rows.err_pct, 0.0, atol=1e-9)


@ORDERS
def test_worst_by_arc(reverse):
    """Two arcs: A->Y cell_rise with points at +2% and -7%, B->Y at +3% and -1%: each arc's worst is its
    largest |error| (-7% and +3%), the arcs largest first; the rows in either order."""
    pts = [("A", 2.0), ("A", -7.0), ("B", 3.0), ("B", -1.0)]
    rows = pd.DataFrame([{"cell": "c", "pin": "Y", "related_pin": rp, "timing_sense": "negative_unate",
                          "timing_type": "combinational", "table": "cell_rise", "err_pct": e,
                          "liberty": 100 * PS * (1 + e / 100), "spice": 100 * PS} for rp, e in _order(pts, reverse)])
    w = playback.worst_by_arc(rows)
    assert list(w.related_pin) == ["A", "B"]
    assert list(w.err_pct) == pytest.approx([-7.0, 3.0])
    assert list(w.flagged) == [True, False]


# --- studies.corners: the related pins fastest first -----------------------------------------------------

def _pin_cell(name: str, delays: dict[str, float]) -> Cell:
    """A cell whose A->Y and B->Y cell_rise and cell_fall hold delays[pin] ps on a 7 x 7 grid."""
    ix1 = [1e-11 * 2 ** k for k in range(7)]
    ix2 = [1e-15 * 2 ** k for k in range(7)]
    groups = [TimingGroup(p, "negative_unate", tables={t: Table("delay", ix1, ix2, [[d * PS] * 7] * 7)
                                                        for t in ("cell_rise", "cell_fall")})
              for p, d in delays.items()]
    return Cell(name, pins={"A": Pin("A", "input"), "B": Pin("B", "input"),
                            "Y": Pin("Y", "output", timing=groups)})


@ORDERS
def test_pin_order_fastest_first(monkeypatch, tmp_path, reverse):
    """Ours: A at 30 ps, B at 50 ps; the shipped: A at 80 ps, B at 40 ps (or each pair exchanged): each
    order is written fastest first."""
    cell = f"{LIB}__x2"
    ours_d, ship_d = ({"A": 30.0, "B": 50.0}, {"A": 80.0, "B": 40.0})
    if reverse:
        ours_d, ship_d = {"A": 50.0, "B": 30.0}, {"A": 40.0, "B": 80.0}
    folder = out_dir(tmp_path, LIB, CORNER, "rc")
    folder.mkdir(parents=True)
    (folder / f"{cell}.json").write_text(json.dumps(cell_to_dict(_pin_cell(cell, ours_d))))
    monkeypatch.setattr(kit, "shipped_cell", lambda c, lib, corner: _pin_cell(c, ship_d))
    df = corners.pin_order(tmp_path, LIB, corners=(CORNER,))
    assert len(df) == 2
    ours, theirs = ("B < A", "A < B") if reverse else ("A < B", "B < A")
    assert set(df.ours) == {ours} and set(df.shipped) == {theirs}


# --- check.chains: the worst |error| with its sign -------------------------------------------------------

@ORDERS
def test_chains_summary_worst(reverse):
    """Errors +1%, -4%, +2%: the worst is -4% (|4%|), in either order."""
    s = chains.summary(pd.DataFrame({"err_pct": _order([1.0, -4.0, 2.0], reverse)}))
    assert s["worst_pct"] == pytest.approx(-4.0) and s["worst_abs_pct"] == pytest.approx(4.0)
    assert s["median_abs_pct"] == pytest.approx(2.0)

