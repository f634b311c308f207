"""Pin limits (issue 23): the rule (model.limits) on tables written here, and the gate (check.limits.
file_verdicts) on a written Liberty file edited in copies.

References: closed forms computed in this file from the tables' own numbers (a bilinear surface's root in
load, and the linear pieces of a 3 x 3 table by hand), never from the rule's code; the shipped inv_1 and
conb_1 (the kit's numbers, for the rule's fit on one cell and one odd pin).  The gate's just-past cases:
a limit off by +5% and -5%, and by 0.11% and 0.09% (bound 0.1%), a missing attribute, one of several
limits moved, a header without default_max_transition and a garbled file.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

import plant
from jaggedpin import kit
from jaggedpin.check import limits as check
from jaggedpin.liberty.write import write_library
from jaggedpin.model import Cell, Pin, Table, TimingGroup
from jaggedpin.model import limits as rule
from jaggedpin.report import bounds

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
PS, FF_, NS = 1e-12, 1e-15, 1e-9
ORDERS = pytest.mark.parametrize("reverse", [False, True], ids=["as-written", "reversed"])


def near(x):
    return pytest.approx(x, rel=1e-9, abs=0)


def _order(items, reverse):
    return list(items)[::-1] if reverse else list(items)


# --- a bilinear surface: the limit in the last load interval, off grid -------------------------------

S = [10 * PS, 70 * PS, 400 * PS, 1500 * PS]       # unevenly spaced slews
C = [0.5 * FF_, 3 * FF_, 11 * FF_, 40 * FF_]      # unevenly spaced loads
A0, B0, K0, D0 = 20 * PS, 0.12, 30e3, 9e12        # t = a + b*s + k*c + d*s*c: four different terms


def surface(s, c):
    return A0 + B0 * s + K0 * c + D0 * s * c


def table(f, slews=S, loads=C) -> Table:
    return Table("delay", list(slews), list(loads), [[f(s, c) for c in loads] for s in slews])


def test_the_surface_is_what_the_test_needs():
    """Four corners all different; the largest transition at the last slew for every load; 1.5 ns
    reached in the last load interval, off every index value (closed form)."""
    t = table(surface)
    corners = {t.values[0][0], t.values[0][-1], t.values[-1][0], t.values[-1][-1]}
    assert len(corners) == 4
    root = (1.5 * NS - A0 - B0 * S[-1]) / (K0 + D0 * S[-1])
    assert C[-2] < root < C[-1]


def test_rule_on_a_bilinear_surface():
    """The worst transition reaches default_max_transition at c = (1.5 ns - a - b*s_last) / (k + d*s_last)
    (the surface's closed form), max_transition is 1.5 ns there, basis `reached`."""
    y = Pin("Y", "output", "!A", timing=[TimingGroup("A", "negative_unate",
                                                      tables={"rise_transition": table(surface)})])
    cell = Cell("t", pins={"A": Pin("A", "input"), "Y": y})
    got = {(x.pin, x.attribute): x for x in rule.cell_limits(cell, 1.5 * NS)}
    root = (1.5 * NS - A0 - B0 * S[-1]) / (K0 + D0 * S[-1])
    assert got[("Y", "max_capacitance")].value == near(root)
    assert got[("Y", "max_transition")].value == near(1.5 * NS)
    assert got[("Y", "max_capacitance")].basis == rule.REACHED
    assert got[("A", "max_transition")].value == near(S[-1]) and got[("A", "max_transition")].basis == rule.SLEW_END


# --- a 3 x 3 table worst at an inner slew, beside a 2 x 3 fall table on other loads ---------------------
#
# rise: slews 10, 100, 1000 ps x loads 1, 4, 10 fF; fall: slews 20, 500 ps x loads 1, 5, 10 fF (ns).
RISE = Table("delay", [10 * PS, 100 * PS, 1000 * PS], [1 * FF_, 4 * FF_, 10 * FF_],
             [[0.10 * NS, 0.40 * NS, 1.10 * NS], [0.12 * NS, 0.45 * NS, 1.30 * NS], [0.30 * NS, 0.50 * NS, 1.20 * NS]])
FALL = Table("delay", [20 * PS, 500 * PS], [1 * FF_, 5 * FF_, 10 * FF_],
             [[0.08 * NS, 0.35 * NS, 0.90 * NS], [0.20 * NS, 0.60 * NS, 1.00 * NS]])
# By hand: the loads of both indices are 1, 4, 5, 10 fF; the rule searches each table's last slew (1000 ps
# rise, 500 ps fall).  At 5 fF the 1000 ps rise row is 0.5 + 0.7/6 ns (one sixth of the way from 4 to
# 10 fF) and reaches 1.0 ns at 5 + (1 - 0.5 - 0.7/6) * 5 / (1.2 - 0.5 - 0.7/6) = 58/7 fF; the 500 ps fall
# row reaches it at 10 fF.  The inner 100 ps rise row would reach it earlier, at 7.882 fF, but is not the
# last slew.  At 58/7 fF (5/7 of the way from 4 to 10 fF) the worst row is that 100 ps one:
# 0.45 + 0.85 * 5/7 ns.
LIMIT_1NS = 58 / 7 * FF_
FALL_REACHES = 10 * FF_
INNER_REACHES = (5 + (1.0 - (0.45 + 0.85 / 6)) * 5 / (1.30 - (0.45 + 0.85 / 6))) * FF_
WORST_AT_LIMIT = (0.45 + 0.85 * 5 / 7) * NS


def _cell(tables, cap=None):
    y = Pin("Y", "output", "!A", capacitance=cap,
            timing=[TimingGroup("A", "negative_unate", tables={n: t for n, t in tables})])
    pins = {"A": Pin("A", "input"), "Y": y}
    return Cell("t", pins=pins)


@ORDERS
def test_limit_is_the_first_last_slew_row_to_reach(reverse):
    """The limit is the least load where a table's last-slew row reaches default_max_transition: the 1000 ps
    rise row at 58/7 fF (by hand), before the 500 ps fall row (10 fF), with the tables in either order (the
    crossing taken as the last row to reach gives 10 fF); the inner 100 ps row, which reaches it first
    (7.882 fF), is not searched (every slew would give that)."""
    cell = _cell(_order([("rise_transition", RISE), ("fall_transition", FALL)], reverse))
    tables = rule.transition_tables(cell.pins["Y"])
    load, reached = rule.load_reaching(tables, 1.0 * NS)
    assert reached and load == near(LIMIT_1NS)
    assert INNER_REACHES < LIMIT_1NS < FALL_REACHES
    assert rule.load_reaching(tables, 1.0 * NS, slews=rule.every_slew)[0] == near(INNER_REACHES)


@ORDERS
def test_max_transition_is_the_worst_row_at_the_limit(reverse):
    """max_transition is the worst transition over every table and slew at the limit load: the 100 ps rise
    row's 0.45 + 0.85 * 5/7 ns (by hand), over default_max_transition (1.0 ns), in either order."""
    cell = _cell(_order([("rise_transition", RISE), ("fall_transition", FALL)], reverse))
    got = {x.attribute: x for x in rule.output_limits(cell, "Y", 1.0 * NS)}
    assert got["max_capacitance"].value == near(LIMIT_1NS) and got["max_capacitance"].basis == rule.REACHED
    assert got["max_transition"].value == near(WORST_AT_LIMIT)
    assert WORST_AT_LIMIT > 1.0 * NS


@ORDERS
def test_worst_transition_is_the_largest_row(reverse):
    """At 4 fF the rows are 0.40, 0.45, 0.50 (rise) and 0.2825, 0.50 (fall, three quarters from 1 to 5 fF)
    ns: the worst is 0.50 ns, and at 7 fF the 1000 ps rise row, 0.5 + 0.7/2 = 0.85 ns, loses to the 100 ps
    one, 0.45 + 0.85/2 = 0.875 ns (either order of the tables)."""
    tables = _order([RISE, FALL], reverse)
    assert rule.worst_transition(tables, 4 * FF_) == near(0.50 * NS)
    assert rule.worst_transition(tables, 7 * FF_) == near(0.875 * NS)


def test_limit_at_the_last_load_when_not_reached():
    """Worst transition 1.30 ns at the last load (10 fF), under 1.5 ns: max_capacitance the last load,
    max_transition 1.30 ns, basis `last load` (never extrapolated beyond the tables)."""
    cell = _cell([("rise_transition", RISE), ("fall_transition", FALL)])
    got = {x.attribute: x for x in rule.output_limits(cell, "Y", 1.5 * NS)}
    assert got["max_capacitance"].value == near(10 * FF_) and got["max_capacitance"].basis == rule.LAST_LOAD
    assert got["max_transition"].value == near(1.30 * NS)


def test_own_capacitance_comes_off_the_load():
    """A pin with a capacitance of its own (the kit's three-state outputs): max_capacitance is the load
    less it, max_transition read at the load itself."""
    cell = _cell([("rise_transition", RISE), ("fall_transition", FALL)], cap=0.7 * FF_)
    got = {x.attribute: x for x in rule.output_limits(cell, "Y", 1.0 * NS)}
    assert got["max_capacitance"].value == near(LIMIT_1NS - 0.7 * FF_)
    assert got["max_capacitance"].load == near(LIMIT_1NS)


@ORDERS
def test_load_range_is_the_common_one(reverse):
    """Tables on loads 1-10 fF and 2-12 fF: the rule reads 2-10 fF (the largest first load, the smallest
    last one), in either order; a load outside it is refused, not extrapolated."""
    t1 = Table("delay", [10 * PS, 100 * PS], [1 * FF_, 10 * FF_], [[0.1 * NS, 0.9 * NS], [0.2 * NS, 1.0 * NS]])
    t2 = Table("delay", [10 * PS, 100 * PS], [2 * FF_, 12 * FF_], [[0.1 * NS, 0.9 * NS], [0.2 * NS, 1.0 * NS]])
    tables = _order([t1, t2], reverse)
    assert rule.load_range(tables, "t") == (near(2 * FF_), near(10 * FF_))
    with pytest.raises(rule.LimitError, match="outside the tables' loads"):
        rule.worst_transition(tables, 11 * FF_)
    with pytest.raises(rule.LimitError, match="outside the tables' loads"):
        rule.worst_transition(tables, 1.5 * FF_)


@ORDERS
def test_input_limit_is_the_largest_slew(reverse):
    """A pin related to two tables whose slews end at 1.0 ns and 1.5 ns, and the constrained pin of a
    constraint table whose own axis ends at 0.8 ns: its max_transition is 1.5 ns in either order; an input
    of no table takes default_max_transition."""
    ta = Table("delay", [10 * PS, 1.0 * NS], [1 * FF_, 9 * FF_], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]])
    tb = Table("delay", [10 * PS, 1.5 * NS], [1 * FF_, 9 * FF_], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]])
    tc = Table("constraint", [10 * PS, 2.0 * NS], [10 * PS, 0.8 * NS], [[1 * PS, 2 * PS], [3 * PS, 4 * PS]])
    groups = _order([TimingGroup("A", "positive_unate", tables={"cell_rise": ta}),
                     TimingGroup("A", "positive_unate", tables={"cell_fall": tb})], reverse)
    cell = Cell("t", pins={"A": Pin("A", "input"), "B": Pin("B", "input"), "D": Pin("D", "input"),
                           "X": Pin("X", "output", "A", timing=groups)})
    cell.pins["D"].timing = [TimingGroup("CLK", None, "setup_rising", tables={"rise_constraint": tc})]
    assert rule.input_limit(cell, "A", 1.2 * NS).value == near(1.5 * NS)
    assert rule.input_limit(cell, "D", 1.2 * NS).value == near(0.8 * NS)
    b = rule.input_limit(cell, "B", 1.2 * NS)
    assert b.value == near(1.2 * NS) and b.basis == rule.DEFAULT


def test_limit_below_the_tables_is_refused():
    """A worst transition already over default_max_transition at the first load (one table's, the other's
    under it): an error naming the cell and pin, never a limit extrapolated below the tables."""
    cell = _cell([("rise_transition", RISE), ("fall_transition", FALL)])
    # at 1 fF the last-slew rows are 0.30 ns (rise) and 0.20 ns (fall): the worst is over 0.25 ns
    with pytest.raises(rule.LimitError, match="t Y: .*limit lies below the tables"):
        rule.output_limits(cell, "Y", 0.25 * NS)


def test_no_default_max_transition_is_refused():
    with pytest.raises(rule.LimitError, match="no default_max_transition"):
        rule.cell_limits(_cell([("rise_transition", RISE)]), None)


def test_set_limits_clears_what_the_rule_does_not_give():
    """An output without transition tables (a tie cell's) keeps no limit an earlier rule left on it."""
    cell = Cell("t", pins={"HI": Pin("HI", "output", "1", max_capacitance=1e-12, max_transition=1e-9)})
    assert rule.set_limits(cell, 1.5 * NS) == []
    assert cell.pins["HI"].max_capacitance is None and cell.pins["HI"].max_transition is None


# --- the kit: the rule on shipped cells ---------------------------------------------------------------

def test_rule_on_shipped_inv_1():
    """The shipped inv_1 at tt: its worst transition at the last load is 1.49835 ns, under 1.5 ns, so the
    rule gives the last load, 0.181284 pF, and 1.49835 ns: the shipped limits to their printed digits."""
    cell = kit.shipped_cell(f"{LIB}__inv_1", LIB, CORNER)
    dmt = kit.header(LIB, CORNER).default_max_transition
    assert dmt == near(1.5 * NS)
    got = {x.attribute: x for x in rule.output_limits(cell, "Y", dmt)}
    assert got["max_capacitance"].basis == rule.LAST_LOAD
    assert got["max_capacitance"].value == pytest.approx(0.181284e-12, rel=1e-5)
    assert got["max_transition"].value == pytest.approx(1.49835e-9, rel=1e-5)
    assert cell.pins["Y"].max_transition == pytest.approx(1.49835e-9, rel=1e-6)


def test_conb_1_has_shipped_limits_no_table_gives():
    """The kit's odd pins: conb_1's HI and LO carry max_capacitance 1.9038 / 2.0468 pF and max_transition
    1.0 ns with no table; the rule gives them none."""
    cell = kit.shipped_cell(f"{LIB}__conb_1", LIB, CORNER)
    assert cell.pins["HI"].max_capacitance == pytest.approx(1.9038e-12, rel=1e-6)
    assert cell.pins["LO"].max_capacitance == pytest.approx(2.0468e-12, rel=1e-6)
    assert cell.pins["HI"].max_transition == pytest.approx(1.0e-9, rel=1e-6)
    assert rule.output_limits(cell, "HI", 1.5 * NS) == [] and rule.output_limits(cell, "LO", 1.5 * NS) == []


# --- the gate on a written file ---------------------------------------------------------------------------

def _written_cell() -> Cell:
    """Two outputs (Y reaches 1.0 ns inside its tables, Z does not) and two inputs, limits set by the rule."""
    delay = Table("delay", RISE.index_1, RISE.index_2, [[v * 0.6 for v in r] for r in RISE.values])
    y = Pin("Y", "output", "!A", timing=[TimingGroup("A", "negative_unate", tables={
        "cell_rise": delay, "rise_transition": RISE, "cell_fall": FALL, "fall_transition": FALL})])
    slow = Table("delay", FALL.index_1, FALL.index_2, [[v * 0.9 for v in r] for r in FALL.values])   # 0.9 ns at most
    z = Pin("Z", "output", "B", timing=[TimingGroup("B", "positive_unate", tables={
        "cell_rise": FALL, "rise_transition": slow, "cell_fall": FALL, "fall_transition": slow})])
    pins = {"A": Pin("A", "input", capacitance=2 * FF_, rise_capacitance=2 * FF_, fall_capacitance=2 * FF_),
            "B": Pin("B", "input", capacitance=1 * FF_, rise_capacitance=1 * FF_, fall_capacitance=1 * FF_),
            "Y": y, "Z": z}
    return Cell(f"{LIB}__jp_limits", area=3.0, pins=pins)


@pytest.fixture()
def written(tmp_path) -> Path:
    """A per-cell Liberty written by the project's writer under a header whose default_max_transition is
    1.0 ns (Y reaches it inside its tables, Z does not)."""
    import dataclasses
    header = dataclasses.replace(kit.header(LIB, CORNER), default_max_transition=1.0 * NS)
    cell = _written_cell()
    rule.set_limits(cell, header.default_max_transition)
    return write_library([cell], header, tmp_path / "jp_limits.lib")


def _verdicts(path: Path):
    return check.file_verdicts(path, LIB, CORNER, "rc", left=[])


def _pin_block(text: str, pin: str) -> tuple[int, int]:
    start = text.index(f'pin ("{pin}")')
    nxt = text.find("    pin (", start + 1)
    return start, (nxt if nxt > 0 else len(text))


def test_written_file_passes(written):
    """Every limit the writer wrote from the rule is within the bound of the rule on the written tables:
    Y reached (max_capacitance 58/7 fF, max_transition 0.45 + 0.85 * 5/7 ns, by hand), Z at its last load
    (10 fF, 0.9 ns), A and B their slew ends (1.0 and 0.5 ns)."""
    vs = _verdicts(written)
    rows = {(r["pin"], r["attribute"]): r for r in check.limit_rows(written)}
    assert rows[("Z", "max_capacitance")]["basis"] == rule.LAST_LOAD
    assert rows[("Z", "max_transition")]["written"] == pytest.approx(0.9 * NS, rel=1e-6)
    assert rows[("A", "max_transition")]["written"] == pytest.approx(1.0 * NS, rel=1e-6)
    assert rows[("B", "max_transition")]["written"] == pytest.approx(0.5 * NS, rel=1e-6)
    assert {v.gate for v in vs} == {"limits/Y/max_capacitance", "limits/Y/max_transition", "limits/Z/max_capacitance",
                                    "limits/Z/max_transition", "limits/A/max_transition", "limits/B/max_transition"}
    assert all(v.status == "pass" for v in vs), [(v.gate, v.figure, v.message) for v in vs if v.status != "pass"]
    text = written.read_text()
    assert "default_max_transition : 1;" in text
    y = re.search(r"max_capacitance : ([0-9.eE+-]+);", text[slice(*_pin_block(text, "Y"))])
    assert float(y.group(1)) * 1e-12 == pytest.approx(LIMIT_1NS, rel=1e-6)
    assert rows[("Y", "max_transition")]["written"] == pytest.approx(WORST_AT_LIMIT, rel=1e-6)


CASES = {   # (pin, attribute, factor) -> status: just past the 0.1% bound on each side fails, inside passes
    "limits-Y-max_capacitance-+5%-fails": ("Y", "max_capacitance", 1.05, "FAIL"),
    "limits-Y-max_capacitance--5%-fails": ("Y", "max_capacitance", 0.95, "FAIL"),
    "limits-Y-max_transition-+5%-fails": ("Y", "max_transition", 1.05, "FAIL"),
    "limits-Z-max_transition--5%-fails": ("Z", "max_transition", 0.95, "FAIL"),
    "limits-Z-max_capacitance-+5%-fails": ("Z", "max_capacitance", 1.05, "FAIL"),
    "limits-A-max_transition--5%-fails": ("A", "max_transition", 0.95, "FAIL"),
    "limits-Y-max_capacitance-+0.11%-fails": ("Y", "max_capacitance", 1.0011, "FAIL"),
    "limits-Y-max_capacitance--0.11%-fails": ("Y", "max_capacitance", 0.9989, "FAIL"),
    "limits-Y-max_capacitance-+0.09%-passes": ("Y", "max_capacitance", 1.0009, "pass"),
    "limits-Y-max_capacitance--0.09%-passes": ("Y", "max_capacitance", 0.9991, "pass"),
}


@pytest.mark.parametrize("pin, attribute, factor, status", CASES.values(), ids=CASES.keys())
def test_moved_limit(written, tmp_path, pin, attribute, factor, status):
    """One limit of six moved in a copy of the written file: that one is judged `status`, the five others
    pass (one item of several)."""
    copy = tmp_path / "copy.lib"
    copy.write_text(plant.scale_limit(written.read_text(), pin, attribute, factor))
    vs = {v.gate: v for v in _verdicts(copy)}
    moved = vs.pop(f"limits/{pin}/{attribute}")
    assert moved.status == status, (moved.figure, moved.message)
    assert moved.figure == pytest.approx(abs(factor - 1) * 100, rel=2e-3)
    assert all(v.status == "pass" for v in vs.values())


@pytest.mark.parametrize("pin, attribute", [("Y", "max_capacitance"), ("Y", "max_transition"), ("A", "max_transition")])
def test_missing_limit_fails(written, tmp_path, pin, attribute):
    copy = tmp_path / "copy.lib"
    copy.write_text(plant.drop_limit(written.read_text(), pin, attribute))
    vs = {v.gate: v for v in _verdicts(copy)}
    v = vs[f"limits/{pin}/{attribute}"]
    assert v.status == "FAIL" and v.detail == "missing"
    assert sum(1 for x in vs.values() if x.status == "FAIL") == 1


def test_limit_the_rule_does_not_give_fails(written, tmp_path):
    """A max_capacitance written on an input (no rule gives one) FAILs."""
    copy = tmp_path / "copy.lib"
    text = written.read_text()
    a, b = _pin_block(text, "A")
    copy.write_text(text[:a] + text[a:b].replace("max_transition", "max_capacitance : 0.01;\n      max_transition", 1)
                    + text[b:])
    vs = {v.gate: v for v in _verdicts(copy)}
    assert vs["limits/A/max_capacitance"].status == "FAIL"


def test_header_without_default_max_transition_cannot_be_judged(written, tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text(re.sub(r"\s*default_max_transition : [^;]+;", "", written.read_text()))
    with pytest.raises(check.LimitsError, match="no default_max_transition"):
        _verdicts(copy)


@pytest.mark.parametrize("text", ["", "library (x) {\n  cell (", "not liberty at all"], ids=["empty", "cut", "garbage"])
def test_garbled_file_cannot_be_judged(tmp_path, text):
    bad = tmp_path / "bad.lib"
    bad.write_text(text)
    with pytest.raises(check.LimitsError):
        _verdicts(bad)


def test_removed_file_cannot_be_judged(tmp_path):
    with pytest.raises(check.LimitsError, match="no Liberty file"):
        _verdicts(tmp_path / "gone.lib")


def test_limits_gate_is_a_model_gate():
    """The gate's name is one report.bounds.judge_model knows (report.gaps.GATE_FORMS), its bound 0.1%."""
    v = bounds.judge_model("sky130_fd_sc_hd/tt_025C_1v80/rc/inv_1", "limits/Y/max_capacitance", "x", "x", 0.2,
                           bounds.LIMITS, left=[])
    assert v.status == "FAIL" and bounds.LIMITS.text() == "0.1%"
