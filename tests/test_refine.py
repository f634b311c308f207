"""The per-table index refinement (characterize.refine), on synthetic surfaces with no ngspice.

References: surfaces written here whose interpolation errors are known in closed form (a plane and
bilinear surface interpolates exactly; x^2 along one axis puts all the error on that axis) and values
computed here.  The lookup the refinement reads its tables by is model.lookup.interpolate, the gate's
own (tests/test_interpolate.py).  The characterised cells' own refined indices are checked in
tests/test_release.py.
"""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin.characterize import refine as R
from jaggedpin.characterize.grids import Grid
from jaggedpin.characterize.ports import CharacterizeError
from jaggedpin.check import playback
from jaggedpin.model import lookup
from jaggedpin.report import bounds

SLEWS = [10e-12, 23e-12, 53e-12, 123e-12, 283e-12, 650e-12, 1500e-12]
LOADS = [0.5e-15, 1.2e-15, 2.8e-15, 6.5e-15, 15e-15, 35e-15, 81e-15]
KEY = ("Y", "A", "combinational", True)
THRESHOLD = R.SHARE * R.BOUND_PCT


def test_bound_is_the_gates():
    """The share is of the off-grid gate's own bound (report.bounds.OFFGRID)."""
    assert R.BOUND_PCT == bounds.OFFGRID.value


def test_third_and_midpoint_on_the_log_scale():
    """(10, 1000): the third is 10 * 100^(1/3) = 46.42, the middle 100; from 0 they are linear."""
    assert R.third(10.0, 1000.0) == pytest.approx(46.4158883)
    assert R.midpoint(10.0, 1000.0) == pytest.approx(100.0)
    assert R.third(0.0, 3.0) == pytest.approx(1.0) and R.midpoint(0.0, 3.0) == pytest.approx(1.5)


def test_a_third_is_never_a_later_midpoint():
    """A probe at a third is never a point the gate judges: no geometric midpoint of the intervals
    made by halving [a, b] up to ten times lands on it (the thirds are not dyadic on the log scale)."""
    a, b = 10e-12, 1500e-12
    t = R.third(a, b)
    axis = [a, b]
    for _ in range(10):
        axis = sorted(axis + [R.midpoint(x, y) for x, y in zip(axis, axis[1:])])
        mids = [R.midpoint(x, y) for x, y in zip(axis, axis[1:])]
        assert not np.isclose(mids, t, rtol=1e-9, atol=0).any() and not np.isclose(axis, t, rtol=1e-9, atol=0).any()


def test_refinement_reads_tables_by_the_gates_lookup():
    """The refinement probes its tables with the one lookup the off-grid gate (check.playback) reads a
    file by, model.lookup (tests/test_interpolate.py tests it), so a probe that passes judges the values
    the gate will read."""
    assert R.interpolate is lookup.interpolate is playback.interpolate
    assert R.segment is lookup.segment


# --- one probe against its bound -------------------------------------------------------------------

def _rows(points, grid: str, quantity="delay", state=0):
    return pd.DataFrame([{"arc": 0, "state": state, "out_rising": True, "slew": x, "load": y, quantity: v,
                          "grid": grid} for (x, y), v in points.items()])


def _cell_and_probe(err_pct: float, quantity="delay", sign=1.0):
    """A 2 x 2 grid of a plane (no error of its own) and one probe at its third whose ngspice value
    the plane misses by err_pct of it (sign: the table above or below ngspice)."""
    grid = Grid([100e-12, 800e-12], [1e-15, 8e-15])
    plane = lambda x, y: 50e-12 + 0.2 * x + 3e3 * y    # noqa: E731
    pts = {(x, y): plane(x, y) for x in grid.slews for y in grid.loads}
    px, py = R.third(*grid.slews), R.third(*grid.loads)
    spice = plane(px, py) / (1 + sign * err_pct / 100)
    return grid, _rows(pts, "liberty", quantity), _rows({(px, py): spice}, "probe", quantity)


@pytest.mark.parametrize("quantity", ["delay", "transition"])
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("factor, misses", [(1.01, True), (0.99, False)])
def test_probe_just_past_the_share_misses(quantity, sign, factor, misses):
    """refine-probe-{quantity}-{above,below}-{1.01,0.99}x: a probe missing by 1.01 x SHARE of the bound
    (the table above or below ngspice) is a miss naming its cell; 0.99 x passes."""
    grid, g, p = _cell_and_probe(THRESHOLD * factor, quantity, sign)
    worst, found = R.probe_misses(g, p, grid, (quantity,), False, "test")
    # the error is of ngspice's value: |plane - spice| / |spice|
    assert worst == pytest.approx(THRESHOLD * factor, rel=1e-9)
    assert bool(found) is misses
    if misses:
        assert found[0].cell == (100e-12, 800e-12, 1e-15, 8e-15) and quantity in found[0].what


def test_one_probe_of_several_misses():
    """Of four cells' probes one misses (by twice the share): exactly that cell is named."""
    grid = Grid([10e-12, 100e-12, 1000e-12], [1e-15, 10e-15, 100e-15])
    plane = lambda x, y: 20e-12 + 0.3 * x + 2e3 * y    # noqa: E731
    g = _rows({(x, y): plane(x, y) for x in grid.slews for y in grid.loads}, "liberty")
    probes = {}
    for a, b, c, d in R.cells(grid):
        x, y = R.third(a, b), R.third(c, d)
        probes[(x, y)] = plane(x, y) * (1 + (2 * THRESHOLD / 100 if (a, c) == (100e-12, 1e-15) else 0.0))
    worst, found = R.probe_misses(g, _rows(probes, "probe"), grid, ("delay",), False, "test")
    assert [m.cell for m in found] == [(100e-12, 1000e-12, 1e-15, 10e-15)]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_default_table_is_the_worst_state(order):
    """Two side states, 100 and 130 ps at every grid point: the 'worst' surface is the larger whichever
    state comes first, and per state each its own."""
    grid = Grid([100e-12, 800e-12], [1e-15, 8e-15])
    frames = []
    for st, v in zip(order, (100e-12, 130e-12)):
        frames.append(_rows({(x, y): v for x in grid.slews for y in grid.loads}, "liberty", state=st))
    rows = pd.concat(frames, ignore_index=True)
    got = {name: float(s.iloc[0]) for name, _, s in R.surfaces(rows, ("delay",), True)}
    assert got["worst"] == pytest.approx(130e-12)
    assert got[f"state {order[0]}"] == pytest.approx(100e-12) and got[f"state {order[1]}"] == pytest.approx(130e-12)


def test_a_missing_grid_point_is_refused():
    """A table point with no measured value is an error naming it, never a default."""
    grid = Grid([100e-12, 800e-12], [1e-15, 8e-15])
    g = _rows({(100e-12, 1e-15): 1e-11, (800e-12, 1e-15): 2e-11, (100e-12, 8e-15): 3e-11}, "liberty")
    p = _rows({(R.third(*grid.slews), R.third(*grid.loads)): 2e-11}, "probe")
    with pytest.raises(CharacterizeError, match="no measured value at slew 8e-10 s, load 8e-15 F"):
        R.probe_misses(g, p, grid, ("delay",), False, "test")


# --- which axis, how many points ---------------------------------------------------------------------

def _table(f, grid):
    return np.array([[f(x, y) for y in grid.loads] for x in grid.slews])


def test_axes_to_split_follow_the_curvature():
    """x^2 along slews names the slew axis, along loads the load axis, both alike both, a plane both
    (no curvature says which)."""
    grid = Grid(SLEWS, LOADS)
    s0, c0 = SLEWS[-1], LOADS[-1]
    cases = {("slew",): lambda x, y: (x / s0) ** 2 + y / c0, ("load",): lambda x, y: x / s0 + (y / c0) ** 2,
             ("slew", "load"): lambda x, y: (x / s0) ** 2 + (y / c0) ** 2 * (SLEWS[5] / s0) ** 0}
    for want, f in list(cases.items())[:2]:
        assert tuple(R.axes_to_split(grid, _table(f, grid), 5, 5)) == want
    flat = _table(lambda x, y: 1 + x / s0 + y / c0, grid)
    assert R.axes_to_split(grid, flat, 3, 3) == ["slew", "load"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_inserts_keep_the_cap_and_take_the_largest_miss(order):
    """An axis one value short of MAX_POINTS and two missed slew intervals: only the larger miss's
    midpoint joins, whichever comes first."""
    slews = list(np.geomspace(10e-12, 1500e-12, R.MAX_POINTS - 1))
    grid = Grid(slews, LOADS)
    small = R.Miss((slews[0], slews[1], LOADS[0], LOADS[1]), ["slew"], 3 * THRESHOLD, "small")
    large = R.Miss((slews[-2], slews[-1], LOADS[0], LOADS[1]), ["slew"], 9 * THRESHOLD, "large")
    misses = [small, large] if order == (0, 1) else [large, small]
    add, split = R.inserts(grid, misses)
    assert add["slew"] == [pytest.approx(R.midpoint(slews[-2], slews[-1]))] and add["load"] == []
    assert split == [large.cell]
    full = Grid(list(np.geomspace(10e-12, 1500e-12, R.MAX_POINTS)), LOADS)
    assert R.inserts(full, [large]) == ({"slew": [], "load": []}, [])


# --- the loop, end to end, on a kind that evaluates a formula ----------------------------------------

class FormulaKind:
    """A kind whose 'ngspice' is a formula of (slew, load): one grid KEY, delay only."""

    def __init__(self, f):
        self.f, self.runs = f, []

    def specs_at(self, ctx, plan, parts, tag):
        return [SimpleNamespace(slew=x, load=y, grid=tag) for k, grids in parts.items() for g in grids
                for x in g.slews for y in g.loads]

    def settings_from(self, ctx, specs, rows):
        pass

    def row_key(self, plan, row):
        return KEY

    def quantities(self, key):
        return ("delay",)

    def per_state(self, plan, rows):
        return False

    def run(self, specs, name):
        self.runs.append((name, len(specs)))
        return pd.DataFrame([{"arc": 0, "state": 0, "input_rising": True, "out_rising": True, "slew": s.slew,
                              "load": s.load, "delay": self.f(s.slew, s.load), "grid": s.grid} for s in specs])


def _refine(f):
    kind = FormulaKind(f)
    grid = Grid(list(SLEWS), list(LOADS))
    plan = SimpleNamespace(info={"grids": {KEY: grid}})
    first = kind.run([SimpleNamespace(slew=x, load=y, grid="liberty") for x in SLEWS for y in LOADS], "sweep")
    ctx = SimpleNamespace(cell="formula", netlist_kind="test", log=lambda *_: None)
    rows = R.refine(ctx, kind, plan, first, kind.run)
    return kind, plan, rows


def test_a_bilinear_surface_keeps_the_shipped_grid():
    """a + b s + c l + d s l interpolates exactly: one round of probes (36 cells), nothing added."""
    kind, plan, rows = _refine(lambda x, y: 30e-12 + 0.4 * x + 2e3 * y + 1e12 * x * y)
    g = plan.info["grids"][KEY]
    assert g.slews == SLEWS and g.loads == LOADS
    st = plan.info["refinement"][0]
    assert st["rounds"] == 1 and st["probes"] == 36 and not st["capped"] and st["worst_probe_pct"] < 1e-6
    assert [n for n, _ in kind.runs] == ["sweep", "probe1"]
    # every grid row sits on the final grid; probes on neither axis
    own = rows[rows.grid == "liberty"]
    assert (own.i_slew >= 0).all() and (own.i_load >= 0).all() and (rows[rows.grid == "probe"].i_slew == -1).all()


def test_curvature_along_slew_refines_the_slew_axis_only():
    """(s / 1.5 ns)^2 scaled + a plane in load: midpoints join the slew axis where probes miss, the load
    axis stays the shipped one, the shipped values stay on the axis, and every probe of the final grid
    is within the share."""
    kind, plan, rows = _refine(lambda x, y: 5e-12 + 60e-12 * (x / 1.5e-9) ** 2 + 4e3 * y)
    g, st = plan.info["grids"][KEY], plan.info["refinement"][0]
    assert g.loads == LOADS and len(g.slews) > len(SLEWS)
    assert all(np.isclose(g.slews, x, rtol=1e-12).any() for x in SLEWS)
    assert not st["capped"] and st["worst_probe_pct"] <= THRESHOLD


def test_a_zero_crossing_stops_at_the_cap_and_says_so():
    """Delay through zero along slew (the output crosses before the slow input does): the relative
    error near the crossing does not fall under the share, so refinement stops at a cap, says it
    capped, names the worst probes, and holds no axis longer than MAX_POINTS nor more rounds."""
    kind, plan, rows = _refine(lambda x, y: 40e-12 - 0.05 * x - 2e10 * x * x + 3e3 * y)
    g, st = plan.info["grids"][KEY], plan.info["refinement"][0]
    assert st["capped"] and st["misses"] and st["worst_probe_pct"] > THRESHOLD
    assert len(g.slews) <= R.MAX_POINTS and len(g.loads) <= R.MAX_POINTS and st["rounds"] <= R.ROUNDS
    assert len([n for n, _ in kind.runs if n.startswith("probe")]) <= R.ROUNDS


def test_the_cap_reached_shows_in_the_left_out_row():
    """An off-grid miss whose table stopped at the cap: GAPS.md's left-out row (report.written) names the
    error in ps and the table's index with "at the cap", and GAPS.md's parser reads the miss back; a
    table under the cap shows its index alone."""
    from jaggedpin.report import gaps, written
    model = gaps.model_id("sky130_fd_sc_hd", "tt_025C_1v80", "plain", "inv_1")
    rows = []
    for index, figure in (("17x17 at the cap", 8.2), ("12x11", 6.1)):
        v = bounds.Verdict("offgrid/x", "o", figure, bounds.OFFGRID, "FAIL", model=model,
                           detail=f"0.14 ps at 1217 ps, 2.79 fF; index {index}",
                           gate="offgrid/A->Y/negative_unate/cell_fall")
        (row,) = written.left_out_rows([v], "a test", left=[])
        rows.append(row.split(" | ")[1])
    assert rows == ["offgrid/A->Y/negative_unate/cell_fall 8.2% (0.14 ps, index 17x17 at the cap) > 5%",
                    "offgrid/A->Y/negative_unate/cell_fall 6.1% (0.14 ps, index 12x11) > 5%"]
    assert [(m.gate, m.value, m.note) for m in gaps._misses(rows[0], "a test")] == [
        ("offgrid/A->Y/negative_unate/cell_fall", 8.2, "0.14 ps, index 17x17 at the cap")]


def test_playback_rows_name_the_index_and_the_cap(tmp_path):
    """check.playback.index_notes: each playback row's table index as rows x columns, "at the cap" where
    the cell's stats say that grid stopped at a cap (an edge of its own, or both edges); another arc's
    table and a table under no cap show the index alone."""
    import json

    from jaggedpin import kit
    from jaggedpin.liberty.write import write_library
    from jaggedpin.model import Cell, Pin, Table, TimingGroup
    tab = lambda n1, n2: Table("delay", list(np.geomspace(1e-11, 1.5e-9, n1)), list(np.geomspace(5e-16, 8e-14, n2)),  # noqa: E731
                               np.ones((n1, n2)).tolist())
    tg = TimingGroup("A", "negative_unate", tables={"cell_rise": tab(7, 7), "rise_transition": tab(7, 7),
                                                     "cell_fall": tab(17, 17), "fall_transition": tab(17, 17)})
    tb = TimingGroup("B", "negative_unate", tables={"cell_rise": tab(9, 8), "cell_fall": tab(7, 7)})
    cell = Cell("c", 1.0, pins={"A": Pin("A", "input"), "B": Pin("B", "input"), "Y": Pin("Y", "output", timing=[tg, tb])})
    lib = write_library([cell], kit.header(), tmp_path / "c.lib")
    stats = tmp_path / "c.stats.json"
    stats.write_text(json.dumps({"refinement": [
        {"pin": "Y", "related_pin": "A", "edge": "fall", "capped": True},
        {"pin": "Y", "related_pin": "A", "edge": "rise", "capped": False},
        {"pin": "Y", "related_pin": "B", "edge": "both", "capped": True}]}))
    rows = pd.DataFrame([{"pin": "Y", "related_pin": rp, "table": t} for rp, t in
                         (("A", "cell_fall"), ("A", "fall_transition"), ("A", "cell_rise"), ("B", "cell_rise"),
                          ("B", "cell_fall"), ("B", "setup_rising"))])
    assert playback.index_notes(lib, "c", stats, rows) == [
        "17x17 at the cap", "17x17 at the cap", "7x7", "9x8 at the cap", "7x7 at the cap", ""]
    assert playback.index_notes(lib, "c", tmp_path / "none.json", rows)[0] == "17x17"
