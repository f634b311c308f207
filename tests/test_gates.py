"""Every gate just past its limit and just inside it, through the functions the real checks call.

Reference: the bounds of report.bounds (the mission's and the issues'), and the rule of GAPS.md's
preamble (a row's measured value is a ceiling).  Each case is named gate-side-kind: just past the
bound must FAIL, just inside must pass, for positive and negative errors and for every kind the gate
tells apart.  The cases pass rows=[] (no GAPS.md rows) or hand-made rows, so they do not depend on
what GAPS.md holds today.
"""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from jaggedpin.check import chains
from jaggedpin.check import playback as verify
from jaggedpin.report import accuracy, bounds, gaps

CORNER, CELL = "tt_025C_1v80", "sky130_fd_sc_hd__nand2_1"
EPS = 0.1      # points past (or inside) a bound
MARGIN = 0.05  # the margin the ceiling cases use


def _status(verdicts, gap_id=None) -> str:
    """FAIL if any verdict (or the one with gap_id) fails, else pass/gap."""
    vs = [v for v in verdicts if gap_id is None or v.gap_id == gap_id]
    assert vs, f"no verdict {gap_id}"
    return "FAIL" if any(not v.ok for v in vs) else vs[0].status


def _cases(bound: float, kinds, signs=(+1, -1)):
    """(name, kind, signed figure, expected) just past and just inside a bound, both signs."""
    out = []
    for kind in kinds:
        for sign in signs:
            for past in (True, False):
                x = sign * (bound + EPS if past else bound - EPS)
                out.append(pytest.param(kind, x, "FAIL" if past else "pass",
                                        id=f"{kind}-{x:+.1f}%-{'fails' if past else 'passes'}"))
    return out


# --- accuracy: median |error| per cell and output edge, rc 10%, plain 25% ----------------------

def _points(kind: str, tables: list[str], err: float, n: int = 5) -> pd.DataFrame:
    return pd.DataFrame([{"corner": CORNER, "cell": CELL, "netlist": kind, "table": t, "err_pct": err}
                         for t in tables for _ in range(n)])


ACC_KINDS = [f"{k}-{e}-{t}" for k in ("rc", "plain") for e in ("rise", "fall") for t in ("delay", "transition")]


@pytest.mark.parametrize("case,err,expected", [
    p for k in ACC_KINDS for p in _cases(bounds.ACCURACY[k.split("-")[0]].value, [f"accuracy-{k}"])])
def test_accuracy_gate(case, err, expected):
    """The edge's median over its delay or transition points just past / inside the kind's bound."""
    _, kind, edge, what = case.split("-")
    table = {("rise", "delay"): "cell_rise", ("rise", "transition"): "rise_transition",
             ("fall", "delay"): "cell_fall", ("fall", "transition"): "fall_transition"}[(edge, what)]
    v = accuracy.edge_verdicts(_points(kind, [table], err), rows=[], margin=MARGIN)
    assert len(v) == 1 and v[0].gap_id == accuracy.gap_id(CORNER, CELL, kind, edge)
    assert _status(v) == expected


def test_accuracy_gate_median_over_delay_and_transition():
    """Both table kinds count: 3 delay points at 9.9% and 4 transition points at 10.1% make a median
    past the bound; the other way round, inside."""
    past = pd.concat([_points("rc", ["cell_rise"], 9.9, 3), _points("rc", ["rise_transition"], 10.1, 4)])
    inside = pd.concat([_points("rc", ["cell_rise"], 10.1, 3), _points("rc", ["rise_transition"], 9.9, 4)])
    assert _status(accuracy.edge_verdicts(past, rows=[], margin=MARGIN)) == "FAIL"
    assert _status(accuracy.edge_verdicts(inside, rows=[], margin=MARGIN)) == "pass"


def test_accuracy_gate_kind_without_bound_is_an_error():
    """accuracy-c: the C-only diagnostic has no bound; judging it is an error, not infinity."""
    with pytest.raises(bounds.GateError, match="no accuracy bound"):
        accuracy.edge_verdicts(_points("c", ["cell_rise"], 1.0), rows=[], margin=MARGIN)


# --- off-grid: worst point of each arc and table against direct ngspice, 5% ---------------------

def _offgrid(table: str, errs: list[float]) -> pd.DataFrame:
    spice = 100e-12
    return pd.DataFrame([{"cell": CELL, "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                          "table": table, "input_edge": "rise", "slew": 50e-12 * (k + 1), "load": 2e-15,
                          "liberty": spice * (1 + e / 100), "spice": spice, "err_pct": e, "failure": ""}
                         for k, e in enumerate(errs)])


@pytest.mark.parametrize("case,err,expected", _cases(bounds.OFFGRID.value, [
    f"offgrid-{t}" for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
def test_offgrid_gate(case, err, expected):
    """One point just past / inside 5% among points at 1%: the arc's table fails / passes."""
    table = case.split("-", 1)[1]
    v = verify.offgrid_verdicts(_offgrid(table, [1.0, err, -1.0]), CORNER, "rc", gap_rows=[], margin=MARGIN)
    assert len(v) == 1 and v[0].gap_id.endswith(f"/A->Y/negative_unate/{table}")
    assert _status(v) == expected


def test_offgrid_gate_failed_run_fails():
    """offgrid-failed-run-fails: a point ngspice could not run is an infinite error, never a pass."""
    rows = _offgrid("cell_fall", [1.0, np.inf])
    rows.loc[1, ["spice", "failure"]] = [np.nan, "no output crossing"]
    assert _status(verify.offgrid_verdicts(rows, CORNER, "rc", gap_rows=[], margin=MARGIN)) == "FAIL"


# --- random chains: worst 5%, median 2% ---------------------------------------------------------

def _chain_rows(errs: list[float]) -> pd.DataFrame:
    return pd.DataFrame({"chain": range(len(errs)), "err_pct": errs})


@pytest.mark.parametrize("case,err,expected", _cases(bounds.CHAINS["worst"].value, ["chains-worst"]))
def test_chains_worst_gate(case, err, expected):
    """One path just past / inside 5% among paths at 0.5%: the worst verdict fails / passes."""
    v = chains.verdicts(_chain_rows([0.5, -0.5, err, 0.5, -0.5]), CORNER, "sky130_fd_sc_hd", "t", gap_rows=[], margin=MARGIN)
    assert _status(v, chains.chain_id("worst", CORNER, "sky130_fd_sc_hd")) == expected
    assert _status(v, chains.chain_id("median", CORNER, "sky130_fd_sc_hd")) == "pass"


@pytest.mark.parametrize("case,err,expected", _cases(bounds.CHAINS["median"].value, ["chains-median"]))
def test_chains_median_gate(case, err, expected):
    """Every path just past / inside 2% (so within the 5% worst): the median verdict fails / passes."""
    v = chains.verdicts(_chain_rows([err] * 5), CORNER, "sky130_fd_sc_hd", "t", gap_rows=[], margin=MARGIN)
    assert _status(v, chains.chain_id("median", CORNER, "sky130_fd_sc_hd")) == expected
    assert _status(v, chains.chain_id("worst", CORNER, "sky130_fd_sc_hd")) == "pass"


# --- pin capacitance: each pin 10%, the median 10% ---------------------------------------------

def _caps(errs: dict[str, float]) -> pd.DataFrame:
    return pd.DataFrame([{"corner": CORNER, "cell": CELL, "netlist": "rc", "pin": p, "table": "capacitance",
                          "ours": 2e-15 * (1 + e / 100), "shipped": 2e-15, "err_pct": e} for p, e in errs.items()])


@pytest.mark.parametrize("case,err,expected", _cases(bounds.PINCAP["pin"].value, ["pincap-pin"]))
def test_pincap_pin_gate(case, err, expected):
    """One pin just past / inside 10% beside pins at 1%: its own verdict fails / passes (the median of
    the pins would not move: the per-pin gate is what catches one pin x2)."""
    v = accuracy.pincap_verdicts(_caps({"A": err, "B": 1.0, "C": -1.0}), rows=[], margin=MARGIN)
    assert _status(v, accuracy.pincap_id(CORNER, "sky130_fd_sc_hd", "rc", "nand2_1/A")) == expected
    assert _status(v, accuracy.pincap_id(CORNER, "sky130_fd_sc_hd", "rc", "median")) == "pass"


@pytest.mark.parametrize("case,err,expected", _cases(bounds.PINCAP["median"].value, ["pincap-median"]))
def test_pincap_median_gate(case, err, expected):
    v = accuracy.pincap_verdicts(_caps({"A": err, "B": err, "C": 0.0}), rows=[], margin=MARGIN)
    assert _status(v, accuracy.pincap_id(CORNER, "sky130_fd_sc_hd", "rc", "median")) == expected


# --- planted faults: caught on the named arc only, by a change the good file lacks --------------

def _play(errs: dict[tuple[str, str], float]) -> pd.DataFrame:
    """Playback rows: one point per (related_pin, table) at the given error."""
    return pd.concat([_offgrid(t, [e]).assign(related_pin=rp) for (rp, t), e in errs.items()], ignore_index=True)


GOOD = {("A", "cell_fall"): 7.0, ("A", "cell_rise"): 1.0, ("B", "cell_fall"): 1.0, ("B", "cell_rise"): 1.0}


@pytest.mark.parametrize("case,fault,expected", [
    pytest.param("named", {("B", "cell_fall"): 1.0 + 2 * bounds.OFFGRID.value}, "pass", id="fault-caught-on-its-arc-passes"),
    pytest.param("just-past", {("B", "cell_fall"): bounds.OFFGRID.value + EPS}, "pass", id="fault-moved-just-past-passes"),
    pytest.param("just-inside", {("B", "cell_fall"): bounds.OFFGRID.value - EPS}, "FAIL", id="fault-moved-just-inside-fails"),
    pytest.param("negative", {("B", "cell_fall"): -bounds.OFFGRID.value - EPS}, "pass", id="fault-moved-negative-passes"),
    pytest.param("other-arc", {("B", "cell_fall"): 20.0, ("B", "cell_rise"): 20.0}, "FAIL", id="fault-also-on-another-arc-fails"),
    pytest.param("only-other", {("B", "cell_rise"): 20.0}, "FAIL", id="fault-on-another-arc-only-fails"),
    pytest.param("no-op", {}, "FAIL", id="fault-no-op-fails"),
    pytest.param("good-flags", {("A", "cell_fall"): 7.0}, "FAIL", id="fault-what-the-good-file-flags-fails"),
])
def test_fault_gate(case, fault, expected):
    """The good file already misses A cell_fall (7%); the expectation names B cell_fall."""
    good = _play(GOOD)
    bad = _play({**GOOD, **fault})
    expect = (lambda rp, t: (rp, t) == ("B", "cell_fall")) if case != "good-flags" else (lambda rp, t: rp == "A")
    assert verify.fault_verdict(case, good, bad, expect).status == expected


def test_fault_gate_failed_run_on_a_new_table_is_caught():
    """fault-failed-run-on-a-table-the-good-file-lacks-passes: a flipped timing_sense makes the playback
    read cell_rise where the good file's point read cell_fall; ngspice cannot show that edge (an
    infinite error), and a point the good file has no counterpart for is a change, not a failure both
    share."""
    good = _play(GOOD)
    bad = pd.concat([good, _play({("B", "cell_rise"): np.inf}).assign(input_edge="fall")], ignore_index=True)
    assert verify.fault_verdict("flip", good, bad, lambda rp, t: rp == "B").status == "pass"


# --- the GAPS.md ceiling --------------------------------------------------------------------------

def _row(measured: str, gap_id: str = "accuracy/x") -> gaps.Gap:
    return gaps.Gap(gap_id, "figure", "10%", measured, "reason", "owner")


@pytest.mark.parametrize("figure,expected", [
    pytest.param(12.0 + MARGIN + 0.01, "FAIL", id="ceiling-just-worse-fails"),
    pytest.param(12.0 + MARGIN, "gap", id="ceiling-within-margin-is-gap"),
    pytest.param(12.0, "gap", id="ceiling-equal-is-gap"),
    pytest.param(12.0 - MARGIN - 0.01, "gap", id="ceiling-better-is-gap-and-says-tighten"),
    pytest.param(10.0 - EPS, "FAIL", id="ceiling-met-again-fails"),
    pytest.param(np.inf, "FAIL", id="ceiling-infinite-fails"),
])
def test_ceiling(figure, expected):
    v = bounds.judge("accuracy/x", "x", figure, bounds.Bound(10.0), rows=[_row("12.0% (note)")], margin=MARGIN)
    assert v.status == expected
    if figure < 12.0 - MARGIN and figure > 10.0:
        assert "tightened" in v.message
    if expected == "FAIL" and np.isfinite(figure) and figure > 12:
        assert "12" in v.message and f"{figure:g}" in v.message      # both numbers printed


def test_ceiling_lowered_by_one_point_fails():
    """What the issue's check does to every row: its measured value one point lower fails the figure."""
    assert bounds.judge("accuracy/x", "x", 12.0, bounds.Bound(10.0), rows=[_row("11.0%")], margin=MARGIN).status == "FAIL"


def test_unreadable_rows_are_errors(tmp_path):
    """A measured value that does not open with a number and a unit, a status row with the wrong status,
    a unit other than the check's, and a preamble with no margin: each an error naming the row."""
    with pytest.raises(gaps.GapsError, match="accuracy/x"):
        gaps.measured_value(_row("about twelve"))
    with pytest.raises(gaps.GapsError, match="expected the status"):
        gaps.measured_value(_row("12%", "characterise/tt/x/rc"))
    assert gaps.measured_value(_row("7.2% = 0.87 ps")) == (7.2, "%")
    assert gaps.measured_value(_row("failed", "characterise/tt/x/rc")) is None
    with pytest.raises(bounds.GateError, match="ps"):
        bounds.judge("accuracy/x", "x", 20.0, bounds.Bound(10.0), rows=[_row("12 ps")], margin=MARGIN)
    table = "| id | figure | bound | measured | reason | owner |\n|---|---|---|---|---|---|\n| a/b | f | 1% | 2% | r | o |\n"
    (tmp_path / "G.md").write_text("# no margin here\n\n" + table)
    with pytest.raises(gaps.GapsError, match="margin"):
        gaps.margin(tmp_path / "G.md")
    (tmp_path / "G.md").write_text("# list\n\nMargin: 0.05 points (x)\n\n" + table)
    assert gaps.margin(tmp_path / "G.md") == 0.05
    (tmp_path / "G.md").write_text("# list\n\nMargin: 0.05 points\n\n" + table.replace("| 2% |", "| two |"))
    with pytest.raises(gaps.GapsError, match="a/b"):
        gaps.read(tmp_path / "G.md")


def test_every_gaps_row_reads():
    """GAPS.md itself: every row's measured value reads, and its preamble states the margin."""
    rows = gaps.read()
    assert gaps.margin() > 0
    assert all(gaps.measured_value(g) is not None or gaps.status_of(g) for g in rows)


def test_every_row_is_a_ceiling_and_lowered_by_one_point_fails(tmp_path):
    """Every figure row of GAPS.md, judged at its own measured value: a gap against the list as it
    stands, a FAIL against the list with every measured value one point lower (gaps.lowered, what
    `jaggedpin gaps --lowered 1` writes for JAGGEDPIN_GAPS)."""
    low = tmp_path / "GAPS.md"
    low.write_text(gaps.lowered(1.0))
    rows, lowered = gaps.read(), {g.id: g for g in gaps.read(low)}
    figures = [g for g in rows if gaps.status_of(g) is None]
    assert figures and gaps.margin(low) == gaps.margin() < 1.0
    for g in figures:
        value, unit = gaps.measured_value(g)
        bound = bounds.Bound(float(g.bound.rstrip("%")), unit)
        assert bounds.judge(g.id, g.figure, value, bound, rows=rows).status == "gap", g.id
        assert bounds.judge(g.id, g.figure, value, bound, rows=[lowered[g.id]]).status == "FAIL", g.id
