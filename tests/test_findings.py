"""The findings (report.findings): ties against measured margins, the kit's disagreements, the lever of
input ordering, rise against fall and the side-state spread above their floor; the run-to-run figure
(check.repeat) and the kit's own spread for one device (check.kit_consistency) the margins take.

References: small models and frames written here with values chosen so every pair differs, the kit's
shipped tables (read through kit.shipped_cell) and, for the kit's spread, its slopes refitted here with
numpy.polyfit.
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit
from jaggedpin.check import kit_consistency, repeat
from jaggedpin.errors import MissingInput
from jaggedpin.model import Cell, Pin, Table, TimingGroup, cell_to_dict
from jaggedpin.report import findings

HD = "sky130_fd_sc_hd"
TT, SS = "tt_025C_1v80", "ss_n40C_1v44"
PS = 1e-12


def _const(m):
    return lambda a, b: m


# --- ties and reversals just inside and just past the margin, in both orders ---------------------------

@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("delta, tie", [(4.999, True), (5.0, True), (5.001, False)])
def test_tie_just_inside_and_past_the_margin(swap, delta, tie):
    """Two pins 100 ps and 100 + delta ps apart, margin 5 ps: a tie up to 5 ps, an order past it, whichever
    pin is the faster."""
    d = {"A": 100 * PS, "B": (100 + delta) * PS}
    if swap:
        d = {"A": d["B"], "B": d["A"]}
    r = findings.ranked(d, _const(5 * PS))
    fast, other = ("B", "A") if swap else ("A", "B")
    assert r["fast"] == fast and r["slow"] == other
    assert r["ties"] == ([other] if tie else [])
    assert r["diff"] == pytest.approx(delta * PS, rel=1e-9, abs=0)


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("ours_delta, kit_delta, reversed_", [
    (2.001, 8.001, True),          # both past their margins: a disagreement
    (1.999, 8.001, False),         # ours just inside: our order is a tie
    (2.001, 7.999, False),         # the kit's just inside: its order is a tie
])
def test_reversal_needs_both_orders_past_their_margins(swap, ours_delta, kit_delta, reversed_):
    """Ours has A ahead of B by ours_delta ps (margin 2 ps), the kit B ahead of A by kit_delta ps
    (margin 8 ps); the pins named the other way round give the same verdict with the names exchanged."""
    a, b = ("B", "A") if swap else ("A", "B")
    ours = {a: 100 * PS, b: (100 + ours_delta) * PS}
    kit_d = {a: (100 + kit_delta) * PS, b: 100 * PS}
    dis = findings.disagreements(ours, kit_d, _const(2 * PS), _const(8 * PS))
    if reversed_:
        assert len(dis) == 1 and dis[0]["kit_ahead"] == b and dis[0]["ours_ahead"] == a
        assert dis[0]["kit_pct"] == pytest.approx(kit_delta / (100 + kit_delta) * 100)
        assert dis[0]["ours_pct"] == pytest.approx(ours_delta / (100 + ours_delta) * 100)
    else:
        assert dis == []
    # the same order on both sides is never a disagreement
    assert findings.disagreements(ours, ours, _const(0.0), _const(0.0)) == []


@pytest.mark.parametrize("order", [("A", "B", "C"), ("C", "B", "A"), ("B", "C", "A")])
def test_fastest_and_slowest_are_least_and_greatest(order):
    """Delays 30, 50, 80 ps given to the pins in three orders: the fast pin holds 30 ps, the slow 80 ps."""
    d = dict(zip(order, (30 * PS, 50 * PS, 80 * PS)))
    r = findings.ranked(d, _const(0.0))
    assert (r["fast"], r["slow"]) == (order[0], order[2])
    assert r["diff_pct"] == pytest.approx(50 / 80 * 100)
    assert r["order"] == list(order)


@pytest.mark.parametrize("a, b", [(100, 120), (120, 100)])
def test_margins_in_both_orders(a, b):
    """The kit's margin is its spread of the smaller delay; ours twice the run-to-run figure plus both pins'
    off-grid errors: the same whichever pin comes first."""
    assert findings.kit_margin(a * PS, b * PS, 10.0) == pytest.approx(10 * PS, rel=1e-9, abs=0)
    assert findings.ours_margin(a * 0.01 * PS, b * 0.01 * PS, 0.5 * PS) == pytest.approx((1 + 2.2) * PS, rel=1e-9, abs=0)


# --- the off-grid term: next to the point, or the table's worst ------------------------------------------

def _probes(rows):
    cols = ["pin", "related_pin", "table", "slew", "load", "liberty", "spice", "failure"]
    return pd.DataFrame(rows, columns=cols)


def test_offgrid_error_next_to_the_point():
    """Axes 1, 2, 4, 8 (x1e-11 s, x1e-15 F); probes at (1.5, 1.5) err 1 ps, (3, 3) err -3 ps, (6, 6) err 9 ps and
    a failed probe at (3, 1.5): point (1, 1) sees the intervals [1, 4] x [1, 4]: the two first probes, worst
    3 ps; point (3, 3) the last interval only: 9 ps; a table without probes is an error naming the cell."""
    ax = [1e-11, 2e-11, 4e-11, 8e-11]
    lo = [1e-15, 2e-15, 4e-15, 8e-15]
    rows = _probes([("Y", "A", "cell_rise", 1.5e-11, 1.5e-15, 11 * PS, 10 * PS, ""),
                    ("Y", "A", "cell_rise", 3e-11, 3e-15, 10 * PS, 13 * PS, ""),
                    ("Y", "A", "cell_rise", 6e-11, 6e-15, 19 * PS, 10 * PS, ""),
                    ("Y", "A", "cell_rise", 3e-11, 1.5e-15, np.nan, np.nan, "no crossing")])
    e, where = findings.offgrid_error(rows, "Y", "A", "cell_rise", ax, lo, 1, 1, "c")
    assert e == pytest.approx(3 * PS, rel=1e-9, abs=0) and where == "next to the point"
    e, _ = findings.offgrid_error(rows, "Y", "A", "cell_rise", ax, lo, 3, 3, "c")
    assert e == pytest.approx(9 * PS, rel=1e-9, abs=0)
    e, where = findings.offgrid_error(rows.iloc[[0]], "Y", "A", "cell_rise", ax, lo, 3, 3, "c")
    assert e == pytest.approx(1 * PS, rel=1e-9, abs=0) and where == "the table's worst"
    with pytest.raises(findings.FindingsError, match="mycell: no off-grid playback of A->Y cell_fall"):
        findings.offgrid_error(rows, "Y", "A", "cell_fall", ax, lo, 1, 1, "mycell")
    with pytest.raises(findings.FindingsError, match="no off-grid playback"):
        findings.offgrid_error(rows.iloc[[3]], "Y", "A", "cell_rise", ax, lo, 1, 1, "c")


# --- per cell at the three points, against the kit's own tables -----------------------------------------

def _scaled(tab: Table, k: float) -> Table:
    return Table(tab.kind, list(tab.index_1), list(tab.index_2), (np.array(tab.values) * k).tolist())


def _model_from_kit(cell, corner, scale):
    ship = kit.shipped_cell(cell, HD, corner)
    timing = [TimingGroup(g.related_pin, g.timing_sense,
                          tables={n: _scaled(t, scale[g.related_pin]) for n, t in g.tables.items()})
              for g in ship.pins["Y"].timing]
    return Cell(cell, pins={"Y": Pin("Y", "output", timing=timing)}), ship


def _zero_probes(model):
    rows = []
    for g in model.pins["Y"].timing:
        for n, t in g.tables.items():
            for x in t.index_1:
                for y in t.index_2:
                    rows.append(("Y", g.related_pin, n, x, y, 1.0, 1.0, ""))
    return _probes(rows)


def test_pin_points_read_ours_and_the_kits_orders():
    """a21oi_1 at ss: ours = the kit's tables x (1.1 for A1, 1.0 A2, 0.9 B1), every probe exact, no run-to-run
    spread, the kit's margin 0: at each point and edge our order is the kit's values so scaled and the kit's
    order its own; a disagreement stands exactly where the scaling reverses a pair; B1 (x0.9) is never slower
    than A1 (x1.1) in ours."""
    cell = f"{HD}__a21oi_1"
    scale = {"A1": 1.1, "A2": 1.0, "B1": 0.9}
    model, ship = _model_from_kit(cell, SS, scale)
    pts = findings.pin_points(cell, model, ship, _zero_probes(model), findings.Margins(0.0, "", 0.0, ""))
    assert len(pts) == 2 * len(findings.POINTS)
    for r in pts.itertuples():
        table = "cell_rise" if r.edge == "rise" else "cell_fall"
        k = {g.related_pin: g.tables[table].values[r.i_slew][r.i_load] for g in ship.pins["Y"].timing}
        o = {p: v * scale[p] for p, v in k.items()}
        assert r.kit_order == " < ".join(sorted(k, key=k.get))
        assert r.ours_order == " < ".join(sorted(o, key=o.get))
        assert r.ours_fast == min(o, key=o.get) and r.ours_slow == max(o, key=o.get)
        flipped = [(x, y) for x in k for y in k if k[x] < k[y] and o[x] > o[y]]
        assert (r.disagreement != "") == bool(flipped)
        assert r.ours_order.index("B1") < r.ours_order.index("A1")
    # with the kit's own spread as its margin (8% and more at every corner) the 20% scaling of B1 against A1
    # still reverses some pairs beyond both margins, and fewer than with margin 0
    wide = findings.pin_points(cell, model, ship, _zero_probes(model), findings.Margins(0.0, "", 8.0, ""))
    assert (wide.disagreement != "").sum() <= (pts.disagreement != "").sum()


def test_a_cell_without_a_shipped_table_fails_by_name():
    """Our a21oi_1 with a related pin the kit's cell lacks (a renamed B1): the findings name the cell and
    the arc, they never pass it over."""
    cell = f"{HD}__a21oi_1"
    model, ship = _model_from_kit(cell, TT, {"A1": 1.0, "A2": 1.0, "B1": 1.0})
    for g in model.pins["Y"].timing:
        if g.related_pin == "B1":
            g.related_pin = "B2"
    with pytest.raises(findings.FindingsError, match=r"a21oi_1: the kit ships no cell_rise for B2->Y"):
        findings.pin_points(cell, model, ship, _zero_probes(model), findings.Margins(0.0, "", 0.0, ""))
    with pytest.raises(findings.FindingsError, match=r"a21oi_1: the kit ships no cell_rise for B2->Y"):
        findings.lever(cell, model, ship)


@pytest.mark.parametrize("swap", [False, True])
def test_lever_saves_the_slow_pins_mean_minus_the_fast_pins(swap):
    """A and B with rise/fall 100/60 and 140/80 ps at every point (mean 80 and 110): the lever is 30 ps, 27.3%
    of the slow pin's, whichever pin holds the larger delays; the kit's side from its own tables."""
    idx1, idx2 = [1e-11, 2e-11, 4e-11], [1e-15, 2e-15, 4e-15]

    def tab(v):
        return Table("delay", idx1, idx2, [[v * PS] * 3] * 3)
    fast, slow = ("B", "A") if swap else ("A", "B")
    groups = [TimingGroup(fast, "negative_unate", tables={"cell_rise": tab(100), "cell_fall": tab(60)}),
              TimingGroup(slow, "negative_unate", tables={"cell_rise": tab(140), "cell_fall": tab(80)})]
    m = Cell("c", pins={"Y": Pin("Y", "output", timing=groups)})
    lev = findings.lever("c", m, m)
    assert len(lev) == 3
    for r in lev.itertuples():
        assert (r.ours_fast, r.ours_slow, r.kit_fast, r.kit_slow) == (fast, slow, fast, slow)
        assert r.ours_saved_ps == pytest.approx(30.0) and r.ours_saved_pct == pytest.approx(30 / 110 * 100)


# --- rise against fall and the side states: above the floor, the rest counted ---------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_rise_over_fall_above_the_floor(swap):
    """cell_fall passes near zero at the slow input and light load (0.1 ps, under its 10 ps at the fastest
    slew): that point is excluded and counted, and the least and greatest ratios are those of the kept
    points (2 and 5 here; with the near-zero point the greatest would be 1000)."""
    rise = Table("delay", [1e-11, 1e-10], [1e-15, 4e-15], [[20 * PS, 60 * PS], [100 * PS, 150 * PS]])
    fall = Table("delay", [1e-11, 1e-10], [1e-15, 4e-15], [[10 * PS, 20 * PS], [0.1 * PS, 30 * PS]])
    tables = {"cell_fall": fall, "cell_rise": rise} if swap else {"cell_rise": rise, "cell_fall": fall}
    m = Cell("c", pins={"Y": Pin("Y", "output", timing=[TimingGroup("A", "negative_unate", tables=tables)])})
    r = findings.rise_fall("c", m).iloc[0]
    assert r.points == 4 and r.excluded == 1
    assert r.min_kept == pytest.approx(2.0) and r.max_kept == pytest.approx(5.0)
    assert r.rise_over_fall_mid == pytest.approx(5.0)          # the middle of 2 x 2 is (1, 1): 150 / 30
    assert np.isnan(findings.rise_fall("c", Cell("c", pins={"Y": Pin("Y", "output", timing=[TimingGroup(
        "A", "negative_unate", tables={"cell_rise": rise, "cell_fall": Table(
            "delay", fall.index_1, fall.index_2, [[10 * PS, 20 * PS], [30 * PS, 0.1 * PS]])})])})).iloc[0].rise_over_fall_mid)


def test_floor_mask():
    v = np.array([[10.0, 20.0], [9.9, 20.0], [30.0, -1.0]])
    assert findings.floor_mask(v).tolist() == [[True, True], [False, True], [True, False]]


@pytest.mark.parametrize("swap", [False, True])
def test_side_state_spread_above_the_floor(swap):
    """Two side states of one arc at two slews x one load: state s1 100 then 120 ps, state s2 125 then 0.5 ps
    (near zero, under its floor): the slow point is excluded and counted, the spread 25% from the fast point,
    s2 named the slowest and s1 the fastest whichever order the rows come in."""
    vals = {'{"A1": 0}': (100e-12, 120e-12), '{"A1": 1}': (125e-12, 0.5e-12)}
    rows = []
    for side, (d0, d1) in vals.items():
        for i, d in enumerate((d0, d1)):
            rows.append({"cell": "x", "related_pin": "B1", "pin": "Y", "timing_sense": "negative_unate",
                         "input_rising": True, "side": side, "slew": 1e-11 * (i + 1), "load": 1e-15, "delay": d})
    df = pd.DataFrame(rows[::-1] if swap else rows)
    sp = findings.side_state_spread(df).iloc[0]
    assert sp.points == 2 and sp.excluded == 1
    assert sp.max_spread_pct == pytest.approx(25.0) and sp.median_spread_pct == pytest.approx(25.0)
    assert sp.slowest_state == '{"A1": 1}' and sp.fastest_state == '{"A1": 0}'
    assert findings.side_state_spread(df[df.side == '{"A1": 0}']).empty


# --- one line per cell ----------------------------------------------------------------------------------

def test_cell_lines():
    """A single-input cell, a cell whose fast pin holds everywhere, a tie and a disagreement, each line naming
    its run and its models' state."""
    inv = Cell("x__inv", pins={"Y": Pin("Y", "output", timing=[TimingGroup("A", "negative_unate")])})
    assert findings.cell_line("x__inv", inv, pd.DataFrame(), "rc written", "run1") == \
        "- inv: one input per output (A->Y); nothing to order [rc written; run1]"
    two = Cell("x__g", pins={"Y": Pin("Y", "output", timing=[TimingGroup("A"), TimingGroup("B")])})
    rows = []
    for edge in ("rise", "fall"):
        for name, _ in findings.POINTS:
            rows.append({"cell": "x__g", "pin": "Y", "edge": edge, "point": name, "ours_fast": "A", "ours_slow": "B",
                         "ours_ties": "", "ours_diff_pct": 10.0 if edge == "rise" else 20.0, "disagreement": "",
                         "disagree_kit_pct": np.nan})
    pts = pd.DataFrame(rows)
    line = findings.cell_line("x__g", two, pts, "rc written, plain left out", "run2")
    assert line.startswith("- g: A is the fast pin on both edges at the three points, 10-20% ahead of B; the kit agrees")
    assert line.endswith("[rc written, plain left out; run2]")
    pts.loc[0, "ours_ties"] = "B"
    pts.loc[5, ["disagreement", "disagree_kit_pct"]] = ["kit B ahead of A by 9.0%, ours A ahead by 3.0%", 9.0]
    line = findings.cell_line("x__g", two, pts, "rc written", "run3")
    assert "on rise A=B at the fast input, A at the middle of the grid, A at the slow input" in line
    assert "a disagreement at 1 of 6 (edge, point): on fall at the slow input the kit B ahead of A by 9.0%" in line


# --- the margins' inputs --------------------------------------------------------------------------------

def _write_model(folder: Path, cell: str, k: float, related=("A", "B"), setup=None) -> None:
    t = Table("delay", [1e-11, 2e-11], [1e-15, 2e-15], [[10 * PS * k, 20 * PS], [30 * PS, 40 * PS]])
    m = Cell(cell, pins={"Y": Pin("Y", "output", timing=[TimingGroup(r, "negative_unate", tables={"cell_rise": t})
                                                          for r in related])})
    if setup is not None:
        c = Table("constraint", [1e-11, 2e-11], [1e-11, 2e-11], [[setup, 40 * PS], [50 * PS, 60 * PS]])
        m.pins["D"] = Pin("D", "input", timing=[TimingGroup("CLK", None, "setup_rising", tables={"rise_constraint": c})])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps(cell_to_dict(m)))
    (folder / f"{cell}.stats.json").write_text("{}")


def test_repeat_compares_every_value_both_builds_hold(tmp_path):
    """Two builds of two cells (rc) and one (plain): the second build's first value of one cell 1% larger
    (10.1 against 10 ps): 0.1 ps and 1% worst, the rest identical; a setup table of one cell moved by 0.5 ps
    stands in its own row (constraint), apart from the delay tables; a group one build lacks names the cell;
    nothing in common is an error."""
    a, b = tmp_path / "a", tmp_path / "b"
    for build, k in ((a, 1.0), (b, 1.01)):
        _write_model(build / "lib" / f"{HD}__{TT}", "x__g", k)
        _write_model(build / "lib" / f"{HD}__{TT}", "x__h", 1.0, setup=30 * PS if build == a else 30.5 * PS)
        _write_model(build / "lib" / f"{HD}__{TT}.plain", "x__g", 1.0)
    df = repeat.compare_builds(a, b, "two test builds")
    rc = df[(df.kind == "rc") & (df.tables == "delay")].iloc[0]
    assert (rc.cells, rc["values"], rc.identical) == (2, 16, 14)
    assert rc.worst_abs_ps == pytest.approx(0.1) and rc.worst_rel_pct == pytest.approx(1.0)
    st = df[(df.kind == "rc") & (df.tables == "constraint")].iloc[0]
    assert (st.cells, st["values"], st.identical) == (1, 4, 3) and st.worst_abs_ps == pytest.approx(0.5)
    pl = df[df.kind == "plain"].iloc[0]
    assert (pl["values"], pl.identical, pl.worst_abs_ps) == (8, 8, 0.0)
    ps, src = repeat.spread_ps(df, HD, TT, "rc")
    assert ps == pytest.approx(0.1) and "14 of 16 values of 2 cells identical" in src
    ps, src = repeat.spread_ps(df, HD, SS, "rc")
    assert ps == pytest.approx(0.1) and "was not built twice" in src
    assert repeat.spread_ps(df, HD, TT, "rc", "constraint")[0] == pytest.approx(0.5)
    with pytest.raises(repeat.RepeatError, match="no run-to-run figure of power tables"):
        repeat.spread_ps(df, HD, TT, "rc", "power")
    _write_model(b / "lib" / f"{HD}__{TT}", "x__h", 1.0, related=("A",))
    with pytest.raises(repeat.RepeatError, match="x__h B->Y"):
        repeat.compare_builds(a, b, "")
    with pytest.raises(repeat.RepeatError, match="no cell model in both builds"):
        repeat.compare_builds(a, tmp_path / "empty", "")


def test_repeat_file_missing_or_garbled(tmp_path):
    with pytest.raises(MissingInput, match="jaggedpin repeat"):
        repeat.read(tmp_path / "repeat.csv")
    (tmp_path / "repeat.csv").write_text("library,corner\nx,y\n")
    with pytest.raises(repeat.RepeatError, match="not a run-to-run table"):
        repeat.read(tmp_path / "repeat.csv")
    (tmp_path / "repeat.csv").write_text(",".join(repeat.COLUMNS) + "\n")
    with pytest.raises(repeat.RepeatError, match="not a run-to-run table"):
        repeat.read(tmp_path / "repeat.csv")


@pytest.mark.parametrize("swap", [False, True])
def test_within_cell_spread(swap):
    """Slopes 1.0/1.1 (10%), 2.0/2.0/2.6 (30%), 5.0/5.5 (10%) and a one-pin cell (not counted): median 10%, in
    either order of the pins."""
    slopes = {"c1": {"A": 1.0, "B": 1.1}, "c2": {"A": 2.0, "B": 2.6, "C": 2.0}, "c3": {"A": 5.0, "B": 5.5},
              "c4": {"A": 3.0}}
    if swap:
        slopes = {c: dict(reversed(list(p.items()))) for c, p in slopes.items()}
    med, per = kit_consistency.within_cell_spread_pct(slopes)
    assert med == pytest.approx(10.0) and per["c2"] == pytest.approx(30.0) and "c4" not in per
    with pytest.raises(kit_consistency.ConsistencyError, match="no cell with two or more pins"):
        kit_consistency.within_cell_spread_pct({"c4": {"A": 3.0}})


def test_kit_spread_for_one_device_at_tt():
    """hd tt: nand2_1's two pull-up pins, refitted here with numpy.polyfit over the kit's last three loads at
    the smallest slew, differ as check.kit_consistency says; the figure is the median over the six cells the
    kit's netlists name (nand2_1 ... nand4bb_1), and hdll takes hd's with the reason said."""
    ship = kit.shipped_cell(f"{HD}__nand2_1", HD, TT)
    s = {}
    for g in ship.pins["Y"].timing:
        t = g.tables["cell_rise"]
        s[g.related_pin] = np.polyfit(np.array(t.index_2[-3:]), np.array(t.values[0][-3:]), 1)[0]
    mine = abs(s["A"] - s["B"]) / min(s.values()) * 100
    med, per = kit_consistency.within_cell_spread_pct(kit_consistency.shipped_slopes(HD, TT))
    assert per[f"{HD}__nand2_1"] == pytest.approx(mine, rel=1e-6)
    assert len(per) == 6 and med == pytest.approx(float(np.median(list(per.values()))))
    pct, where = kit_consistency.kit_margin_pct("sky130_fd_sc_hdll", TT)
    assert pct == pytest.approx(med) and "sky130_fd_sc_hd's figure stands for it" in where


def test_repeat_rows_of_another_pair_are_kept():
    """A second comparison replaces the rows it holds and keeps the others."""
    cols = repeat.COLUMNS
    old = pd.DataFrame([[HD, TT, "rc", "delay", 2, 8, 8, 0.0, 0.0, "p1"], [HD, SS, "rc", "delay", 2, 8, 7, 0.5, 1.0, "p1"],
                        [HD, SS, "rc", "constraint", 2, 8, 7, 0.5, 1.0, "p1"]], columns=cols)
    new = pd.DataFrame([[HD, SS, "rc", "delay", 3, 9, 9, 0.0, 0.0, "p2"]], columns=cols)
    m = repeat.merge(old, new)
    assert list(zip(m.corner, m.tables, m.runs)) == [(SS, "constraint", "p1"), (SS, "delay", "p2"), (TT, "delay", "p1")]
