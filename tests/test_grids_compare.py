"""Core under the corner studies: one index grid for every corner, comparisons on each corner's own
shipped grid and per `when` group, and the accuracy bookkeeping across (library, corner) runs.

References: the kit's shipped Liberty files (grids, groups, `when`s), hand-computed errors and small
frames written here.
"""
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit, paths
from jaggedpin.characterize import grids, logic
from jaggedpin.check import compare
from jaggedpin.model import Cell, Pin, Table, TimingGroup
from jaggedpin.model import function as fn
from jaggedpin.report import accuracy

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
TT, SS, FF = "tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"
CAPS = ("capacitance", "rise_capacitance", "fall_capacitance")


def _arcs(cell: str, lib: str, corner: str):
    s = kit.shipped_cell(cell, lib, corner)
    return [SimpleNamespace(pin=o, related_pin=t.related_pin) for o, p in s.pins.items() for t in p.timing], s


def _scaled(tab: Table, k: float) -> Table:
    return Table(tab.kind, list(tab.index_1), list(tab.index_2), (np.array(tab.values) * k).tolist())


@pytest.mark.parametrize("corner", [SS, FF])
def test_every_corner_uses_the_tt_grid(corner):
    """Our ss/ff tables carry tt's refined grid; the corner's own shipped grid is kept for the comparison."""
    cell = f"{HD}__nand4_1"
    arcs, shipped = _arcs(cell, HD, corner)
    g_corner, cmp_grids = grids.liberty_grids(cell, HD, corner, arcs, shipped)
    tt_arcs, tt_shipped = _arcs(cell, HD, TT)
    tt_grids, tt_cmp = grids.liberty_grids(cell, HD, TT, tt_arcs, tt_shipped)
    assert tt_cmp is None                                  # at tt the shipped grid is on ours
    for k, g in g_corner.items():
        assert g == tt_grids[k]
        assert len(g.slews) == len(g.loads) == 13
    # the kit's ss grid differs from tt's (index_1[1] 0.0281727 ns against 0.0230506 ns at tt)
    assert cmp_grids is not None and set(cmp_grids) == set(g_corner)
    own = grids.shipped_grid(shipped, arcs[0].pin, arcs[0].related_pin)
    assert cmp_grids[(arcs[0].pin, arcs[0].related_pin)] == own
    if corner == SS:
        assert own.slews[1] == pytest.approx(0.0281727e-9)
        assert not any(np.isclose(g_corner[(arcs[0].pin, arcs[0].related_pin)].slews, 0.0281727e-9, rtol=1e-6, atol=0))


def test_point_errors_read_compare_tables():
    """Where our grid does not hold the shipped points, the comparison tables are used: ours = 1.1 x
    shipped everywhere gives +10.000% at every point (hand calculation)."""
    cell = f"{HD}__inv_1"
    ship = kit.shipped_cell(cell, HD, SS)
    st = ship.pins["Y"].timing[0]
    cmp_tables = {name: _scaled(tab, 1.1) for name, tab in st.tables.items()}
    tt_grid = [0.01e-9, 0.02e-9]           # deliberately not the ss grid
    own = {name: Table("delay", tt_grid, [1e-15, 2e-15], [[1.0, 1.0], [1.0, 1.0]]) for name in st.tables}
    a = Pin("A", "input", **{k: 1.1 * getattr(ship.pins["A"], k) for k in CAPS})
    y = Pin("Y", "output", timing=[TimingGroup("A", st.timing_sense, tables=own, compare_tables=cmp_tables)])
    model = Cell(cell, pins={"A": a, "Y": y})
    df = compare.point_errors(model, ship)
    assert len(df) == 4 * 49 + 3
    assert np.allclose(df.err_pct, 10.0)
    # on_shipped_grid gives the same view for the ranking code, and leaves the model as it was
    view = compare.on_shipped_grid(model)
    assert view.pins["Y"].timing[0].tables["cell_rise"].index_1[1] == pytest.approx(0.0281727e-9)
    assert model.pins["Y"].timing[0].compare_tables
    # without compare tables, an off-grid comparison is an error naming the arc
    model.pins["Y"].timing[0].compare_tables = {}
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
    taken across the states of one related pin. Delays 100 and 125 ps: spread 25% (by hand)."""
    rows = []
    for arc, (side, d) in enumerate([('{"A1": 0}', 100e-12), ('{"A1": 1}', 125e-12)]):
        for i in range(2):
            rows.append({"cell": "x", "related_pin": "B1", "pin": "Y", "timing_sense": "negative_unate",
                         "input_rising": True, "arc": arc, "state": 0, "side": side, "i_slew": i, "i_load": 0,
                         "slew": 1e-11 * (i + 1), "load": 1e-15, "delay": d})
    sp = accuracy.side_state_spread(pd.DataFrame(rows))
    assert len(sp) == 1 and sp.max_spread_pct.iloc[0] == pytest.approx(25.0) and sp.over_threshold.iloc[0]
    assert accuracy.side_state_spread(pd.DataFrame(rows[:2])).empty


def test_pin_ranking_with_state_groups_off_the_shipped_grid():
    """Issue 19: at ss a cell with `when` groups (state groups on our 13x13 tt grid, no comparison
    tables) beside its default groups (tables on the kit's 7x7 ss grid for the comparison) crashed
    pin_ranking ('inhomogeneous shape').  The ranking reads the default groups: ours = shipped x (1.1
    for A1, 1.0 A2, 0.9 B1) gives the shipped order at every point, and ours scaled so B1 is slowest
    puts B1 last (hand-built model, the kit's ss tables as reference)."""
    cell = f"{HD}__a21oi_1"
    ship = kit.shipped_cell(cell, HD, SS)
    tt = grids.refine_grid(grids.shipped_grid(kit.shipped_cell(cell, HD, TT), "Y", "A1"))
    own13 = Table("delay", tt.slews, tt.loads, np.ones((13, 13)).tolist())
    scale = {"A1": 1.1, "A2": 1.0, "B1": 0.9}
    timing = []
    for g in ship.pins["Y"].timing:
        cmp_tabs = {n: _scaled(t, scale[g.related_pin]) for n, t in g.tables.items()}
        timing.append(TimingGroup(g.related_pin, g.timing_sense, tables={n: own13 for n in g.tables},
                                  compare_tables=cmp_tabs))
        # a state group as combinational.build writes it at ss: our grid only, 13x13
        timing.append(TimingGroup(g.related_pin, g.timing_sense, when="A1&!A2",
                                  tables={n: _scaled(own13, 5.0) for n in g.tables}))
    model = Cell(cell, pins={"Y": Pin("Y", "output", timing=timing)})
    rank = accuracy.pin_ranking({cell: model}, HD, SS)
    assert len(rank) == 2 * len(accuracy.REPRESENTATIVE)
    ship_order = accuracy.pin_ranking({cell: compare.on_shipped_grid(model)}, HD, SS).shipped
    assert list(rank.shipped) == list(ship_order)
    # B1 (x0.9) is never slower than A1 (x1.1) in ours
    assert all(o.index("B1") < o.index("A1") for o in rank.ours)
    # the same groups with mixed shapes under one pin are refused by name, not crashed on
    bad = Cell(cell, pins={"Y": Pin("Y", "output", timing=[
        TimingGroup("A1", "negative_unate", tables={"cell_rise": own13}),
        TimingGroup("A1", "negative_unate", tables={"cell_rise": Table("delay", [1e-11], [1e-15], [[1.0]])})])})
    with pytest.raises(compare.CompareError, match="a21oi_1 A1->Y cell_rise"):
        accuracy.delay_table(bad, "Y", "A1", "cell_rise")
