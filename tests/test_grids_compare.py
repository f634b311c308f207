"""Core under the corner studies: each corner's grids start from its own shipped index, comparisons on
the shipped points of our refined indices and per `when` group, and the accuracy bookkeeping across
(library, corner) runs.

References: the kit's shipped Liberty files (grids, groups, `when`s), errors worked out in the docstrings, small
frames written here.
"""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit, paths
from jaggedpin.arcs import combinational
from jaggedpin.characterize import grids, logic
from jaggedpin.check import compare, playback
from jaggedpin.model import Cell, Pin, Table, TimingGroup
from jaggedpin.model import function as fn
from jaggedpin.report import accuracy, findings

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
TT, SS, FF = "tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")


def _arcs(cell: str, lib: str, corner: str):
    s = kit.shipped_cell(cell, lib, corner)
    return [SimpleNamespace(pin=o, related_pin=t.related_pin) for o, p in s.pins.items() for t in p.timing], s


def _scaled(tab: Table, k: float) -> Table:
    return Table(tab.kind, list(tab.index_1), list(tab.index_2), (np.array(tab.values) * k).tolist())


@pytest.mark.parametrize("corner", [TT, SS, FF])
def test_every_corner_starts_from_its_own_shipped_grid(corner):
    """Each grid of our plan (one per output edge of each pin pair) starts as the corner's own shipped
    index, so the comparison with the kit's tables is point for point at every corner; at ss the kit's
    index_1[1] is 0.0281727 ns where tt's is 0.0230506 ns (read from the kit's files)."""
    cell = f"{HD}__nand4_1"
    arcs, shipped = _arcs(cell, HD, corner)
    ctx = SimpleNamespace(cell=cell, lib=HD, corner=corner, shipped=shipped, netlist_kind="rc", log=lambda *_: None,
                          own_capacitance={})     # no tri-state output (characterize.runner.Context)
    plan = combinational.grid_plan(ctx, arcs, lambda c, a, g, tag: [], "test", combinational.KIND)
    assert set(plan.info["grids"]) == {(a.pin, a.related_pin, "combinational", e) for a in arcs for e in (True, False)}
    for (pin, rp, _, _), g in plan.info["grids"].items():
        own = grids.shipped_grid(shipped, pin, rp)
        assert g == own and len(g.slews) == len(g.loads) == 7
    # the rise and fall grids of one pin pair are separate lists (refining one leaves the other)
    g_rise, g_fall = (plan.info["grids"][("Y", "A", "combinational", e)] for e in (True, False))
    assert g_rise.slews is not g_fall.slews and g_rise.loads is not g_fall.loads
    first = grids.shipped_grid(shipped, arcs[0].pin, arcs[0].related_pin)
    if corner == SS:
        assert first.slews[1] == pytest.approx(0.0281727e-9, rel=1e-6, abs=0)
    if corner == TT:
        assert first.slews[1] == pytest.approx(0.0230506e-9, rel=1e-6, abs=0)


def test_point_errors_on_the_shipped_points_of_a_refined_grid():
    """Our table on a refined index (the shipped 7 x 7 with midpoints in its last slew interval and its
    first load interval) = 1.1 x shipped at every shipped point: +10.000% at every point (1.1 - 1
    = 0.1), the inserted points never compared; a table that lacks a shipped point is an error
    naming the arc."""
    cell = f"{HD}__inv_1"
    ship = kit.shipped_cell(cell, HD, SS)
    st = ship.pins["Y"].timing[0]
    own = {}
    for name, tab in st.tables.items():
        s1 = sorted(tab.index_1 + [float(np.sqrt(tab.index_1[-2] * tab.index_1[-1]))])
        s2 = sorted(tab.index_2 + [float(np.sqrt(tab.index_2[0] * tab.index_2[1]))])
        v = np.full((len(s1), len(s2)), 99.0)           # the inserted points: never compared
        for i, x in enumerate(tab.index_1):
            for j, y in enumerate(tab.index_2):
                v[s1.index(x), s2.index(y)] = 1.1 * tab.values[i][j]
        own[name] = Table("delay", s1, s2, v.tolist())
    a = Pin("A", "input", **{k: 1.1 * getattr(ship.pins["A"], k) for k in CAPS})
    y = Pin("Y", "output", timing=[TimingGroup("A", st.timing_sense, tables=own)])
    model = Cell(cell, pins={"A": a, "Y": y})
    df = compare.point_errors(model, ship)
    assert len(df) == 4 * 49 + 3
    assert np.allclose(df.err_pct, 10.0)
    off = {n: Table("delay", [0.01e-9, 0.02e-9], [1e-15, 2e-15], [[1.0, 1.0], [1.0, 1.0]]) for n in st.tables}
    model.pins["Y"].timing[0].tables = off
    with pytest.raises(compare.CompareError, match="inv_1 A->Y"):
        compare.point_errors(model, ship)


def test_state_dependent_groups_follow_the_shipped_when():
    """hdll gives each side state its own timing group (`when`); hd does not. Our arcs follow the
    kit's structure: three B1 groups for hdll a21oi_1 with the kit's `when`s, one for hd."""
    ins = ["A1", "A2", "B1"]
    states = [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    arc = fn.Arc("Y", "B1", "negative_unate", states)
    ll = logic.split_by_when(arc, ins, kit.shipped_cell(f"{HDLL}__a21oi_1", HDLL, TT))
    assert [a.when for a in ll] == ["(!A1&!A2)", "(!A1&A2)", "(A1&!A2)"]
    assert all(len(a.side_states) == 1 and a.timing_sense == "negative_unate" for a in ll)
    assert logic.split_by_when(arc, ins, kit.shipped_cell(f"{HD}__a21oi_1", HD, TT)) == [arc]


def test_compare_pairs_groups_by_when():
    """Each of our `when` groups is compared with the shipped group of the same state (by logic):
    ours = 1.05 x that group everywhere gives +5.000% at every point, although the kit's three B1
    groups differ from each other by up to 40% (a wrong pairing could not give 5% everywhere)."""
    cell = f"{HDLL}__a21oi_1"
    ship = kit.shipped_cell(cell, HDLL, TT)
    timing = []
    for g in ship.pins["Y"].timing:
        tabs = {n: _scaled(tab, 1.05) for n, tab in g.tables.items()}
        # the same condition written another way round (B1 before A1 is not our port order): logic decides
        when = "(" + "&".join(reversed(g.when.strip("()").split("&"))) + ")"
        timing.append(TimingGroup(g.related_pin, g.timing_sense, when=when, tables=tabs))
    timing.reverse()
    pins = {p: Pin(p, "input", **{k: 1.05 * getattr(ship.pins[p], k) for k in CAPS}) for p in ("A1", "A2", "B1")}
    model = Cell(cell, pins={**pins, "Y": Pin("Y", "output", timing=timing)})
    b1 = [np.array(g.tables["cell_rise"].values)[3, 3] for g in ship.pins["Y"].timing if g.related_pin == "B1"]
    assert max(b1) / min(b1) > 1.3
    df = compare.point_errors(model, ship)
    df = df[df.table.isin(["cell_rise", "cell_fall", "rise_transition", "fall_transition"])]
    assert len(df) == 5 * 4 * 49 and np.allclose(df.err_pct, 5.0)


def test_accuracy_csv_keeps_other_runs(tmp_path):
    """Gathering reports/accuracy.csv from one (library, corner) keeps the rows of the others."""
    build, rep = tmp_path / "build", tmp_path / "reports"
    (build / "accuracy").mkdir(parents=True)
    rep.mkdir()
    cols = ["library", "corner", "cell", "table", "median_abs_err_pct"]
    pd.DataFrame([[HD, TT, "inv_1", "cell_rise", 1.0], [HDLL, TT, "inv_1", "cell_rise", 2.0]],
                 columns=cols).to_csv(rep / "accuracy.csv", index=False)
    pd.DataFrame([[HDLL, TT, "inv_1", "cell_rise", 3.0], [HDLL, TT, "inv_4", "cell_rise", 4.0]],
                 columns=cols).to_csv(build / "accuracy" / f"{HDLL}__{TT}.csv", index=False)
    out = pd.read_csv(accuracy.gather_accuracy(build, rep))
    assert list(zip(out.library, out.cell, out.median_abs_err_pct)) == [
        (HD, "inv_1", 1.0), (HDLL, "inv_1", 3.0), (HDLL, "inv_4", 4.0)]


def test_report_dirs():
    assert paths.report_dir(Path("r"), HD, TT) == Path("r")
    assert paths.report_dir(Path("r"), HDLL, SS) == Path("r") / f"{HDLL}__{SS}"


def test_side_state_spread_across_when_groups():
    """hdll's `when` groups hold one state each (state index 0 in every group): the spread is still
    taken across the states of one related pin. Delays 100 and 125 ps: spread 25% (125 / 100 - 1)."""
    rows = []
    for arc, (side, d) in enumerate([('{"A1": 0}', 100e-12), ('{"A1": 1}', 125e-12)]):
        for i in range(2):
            rows.append({"cell": "x", "related_pin": "B1", "pin": "Y", "timing_sense": "negative_unate",
                         "input_rising": True, "arc": arc, "state": 0, "side": side, "i_slew": i, "i_load": 0,
                         "slew": 1e-11 * (i + 1), "load": 1e-15, "delay": d})
    sp = findings.side_state_spread(pd.DataFrame(rows))
    assert len(sp) == 1 and sp.max_spread_pct.iloc[0] == pytest.approx(25.0) and sp.over_threshold.iloc[0]
    assert findings.side_state_spread(pd.DataFrame(rows[:2])).empty


def test_worst_table_refuses_mixed_grids():
    """The groups of one related pin on different grids are refused by name, not crashed on."""
    cell = f"{HD}__a21oi_1"
    own13 = Table("delay", [1e-11, 2e-11], [1e-15, 2e-15], [[1.0, 1.0], [1.0, 1.0]])
    bad = Cell(cell, pins={"Y": Pin("Y", "output", timing=[
        TimingGroup("A1", "negative_unate", tables={"cell_rise": own13}),
        TimingGroup("A1", "negative_unate", tables={"cell_rise": Table("delay", [1e-11], [1e-15], [[1.0]])})])})
    with pytest.raises(compare.CompareError, match="a21oi_1 A1->Y cell_rise"):
        compare.worst_table(bad, "Y", "A1", "cell_rise")


