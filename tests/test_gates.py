"""Every gate just past its limit and just inside it, through the functions the real checks call.

Reference: the bounds of report.bounds (the specification's), and the rules of GAPS.md's preamble: an
accuracy figure of a model is never a gap (it FAILs, or its model is left out of the written
libraries, listed with that miss); any other figure's row is a ceiling.  Each case is named
gate-side-kind: just past the bound must FAIL, just inside must pass, for positive and negative errors
and for every kind the gate tells apart; with the model listed, just past is `left out` and just
inside FAILs (the row must go).  The cases pass left=[] / rows=[] (no GAPS.md rows) or synthetic rows,
so they do not depend on what GAPS.md holds today.
"""
from __future__ import annotations

import numpy as np
import pandas as pd
import pytest

from jaggedpin.check import chains
from jaggedpin.check import playback as verify
from jaggedpin.liberty import merge
from jaggedpin.report import accuracy, bounds, gaps

import plant

LIB, CORNER, CELL = "sky130_fd_sc_hd", "tt_025C_1v80", "sky130_fd_sc_hd__nand2_1"
OTHER = "sky130_fd_sc_hd__nand2_2"      # a second model, whose figures stay inside the bound
EPS = 0.1      # points past (or inside) a bound
MARGIN = 0.05  # the margin the ceiling cases use


def _status(verdicts, gap_id=None) -> str:
    """FAIL if any verdict (or the one with gap_id) fails, else pass/gap/left out."""
    vs = [v for v in verdicts if gap_id is None or v.gap_id == gap_id]
    assert vs, f"no verdict {gap_id}"
    return "FAIL" if any(not v.ok for v in vs) else vs[0].status


def _listed(kind: str, gate: str, value: float, bound: float, cell: str = CELL, unit: str = "%") -> gaps.LeftOut:
    """A synthetic row of GAPS.md's left-out section: the model missing one gate at `value`."""
    return gaps.LeftOut(gaps.model_id(LIB, CORNER, kind, cell), (gaps.Miss(gate, value, unit, bound),),
                        "tests/test_gates.py", "a test's row")


def _listed_case(verdicts_of, kind: str, gate: str, bound: float, past: float, inside: float) -> None:
    """The listing rules on one gate (verdicts_of(figure, left) judges CELL's figure beside OTHER's,
    which is inside): listed just past, CELL is `left out`, OTHER passes and a written library of both
    holds OTHER alone; listed just inside, CELL FAILs (the row must go); listed with another gate only,
    just past FAILs; listed at a figure better than this run's by more than the margin, FAILs."""
    row = _listed(kind, gate, abs(past), bound)
    vs = verdicts_of(past, [row])
    mine = [v for v in vs if v.model.endswith("/" + CELL.split("__")[1])]
    others = [v for v in vs if v.model.endswith("/" + OTHER.split("__")[1])]
    assert [v.status for v in mine if v.gate == gate] == [bounds.LEFT] and all(v.ok for v in mine), mine
    assert others and {v.status for v in others} == {"pass"}, others
    assert merge.written([CELL, OTHER], LIB, CORNER, kind, [row]) == ([OTHER], [row])
    assert _status(verdicts_of(inside, [row])) == "FAIL"
    wrong = gaps.LeftOut(row.model, (gaps.Miss("pincap/Z" if not gate.startswith("pincap") else "accuracy/rise",
                                               abs(past), "%", bound),), "t", "c")
    assert _status(verdicts_of(past, [wrong])) == "FAIL"
    lower = _listed(kind, gate, abs(past) - MARGIN - 0.01, bound) if abs(past) - MARGIN - 0.01 > bound else None
    if lower:
        assert _status(verdicts_of(past, [lower])) == "FAIL"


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

def _points(kind: str, tables: list[str], err: float, n: int = 5, cell: str = CELL) -> pd.DataFrame:
    return pd.DataFrame([{"corner": CORNER, "cell": cell, "netlist": kind, "table": t, "err_pct": err}
                         for t in tables for _ in range(n)])


ACC_KINDS = [f"{k}-{e}-{t}" for k in ("rc", "plain") for e in ("rise", "fall") for t in ("delay", "transition")]


@pytest.mark.parametrize("case,err,expected", [
    p for k in ACC_KINDS for p in _cases(bounds.ACCURACY[k.split("-")[0]].value, [f"accuracy-{k}"])])
def test_accuracy_gate(case, err, expected):
    """The edge's median over its delay or transition points just past / inside the kind's bound."""
    _, kind, edge, what = case.split("-")
    table = {("rise", "delay"): "cell_rise", ("rise", "transition"): "rise_transition",
             ("fall", "delay"): "cell_fall", ("fall", "transition"): "fall_transition"}[(edge, what)]
    v = accuracy.edge_verdicts(_points(kind, [table], err), left=[], margin=MARGIN)
    assert len(v) == 1 and v[0].gap_id == accuracy.gap_id(CORNER, CELL, kind, edge)
    assert v[0].model == gaps.model_id(LIB, CORNER, kind, CELL) and v[0].gate == f"accuracy/{edge}"
    assert _status(v) == expected


@pytest.mark.parametrize("case", ACC_KINDS)
def test_accuracy_gate_one_model_listed(case):
    """accuracy-<kind>-<edge>-<table>: one model just past its bound beside one inside it; listed, the
    first is left out (and out of the written library) while the second passes; the listing rules."""
    kind, edge, what = case.split("-")
    table = {("rise", "delay"): "cell_rise", ("rise", "transition"): "rise_transition",
             ("fall", "delay"): "cell_fall", ("fall", "transition"): "fall_transition"}[(edge, what)]
    b = bounds.ACCURACY[kind].value

    def verdicts_of(err, left):
        pts = pd.concat([_points(kind, [table], err), _points(kind, [table], b - EPS, cell=OTHER)])
        return accuracy.edge_verdicts(pts, left=left, margin=MARGIN)
    assert _status(verdicts_of(b + EPS, [])) == "FAIL"
    _listed_case(verdicts_of, kind, f"accuracy/{edge}", b, b + EPS, b - EPS)


def test_accuracy_gate_no_points_is_an_error():
    """accuracy-no-points-fails: nothing to judge is an error, never a pass."""
    with pytest.raises(bounds.GateError, match="no delay or transition point"):
        accuracy.edge_verdicts(_points("rc", ["capacitance"], 1.0), left=[], margin=MARGIN)
    with pytest.raises(bounds.GateError):
        accuracy.edge_verdicts(_points("rc", ["cell_rise"], 1.0).iloc[:0], left=[], margin=MARGIN)


def test_accuracy_gate_median_over_delay_and_transition():
    """Both table kinds count: 3 delay points at 9.9% and 4 transition points at 10.1% make a median
    past the bound; the other way round, inside."""
    past = pd.concat([_points("rc", ["cell_rise"], 9.9, 3), _points("rc", ["rise_transition"], 10.1, 4)])
    inside = pd.concat([_points("rc", ["cell_rise"], 10.1, 3), _points("rc", ["rise_transition"], 9.9, 4)])
    assert _status(accuracy.edge_verdicts(past, left=[], margin=MARGIN)) == "FAIL"
    assert _status(accuracy.edge_verdicts(inside, left=[], margin=MARGIN)) == "pass"


def test_accuracy_gate_kind_without_bound_is_an_error():
    """accuracy-c: the C-only diagnostic has no bound; judging it is an error, not infinity."""
    with pytest.raises(bounds.GateError, match="no accuracy bound"):
        accuracy.edge_verdicts(_points("c", ["cell_rise"], 1.0), left=[], margin=MARGIN)


# --- off-grid: worst point of each arc and table against direct ngspice, 5% ---------------------

def _offgrid(table: str, errs: list[float], cell: str = CELL) -> pd.DataFrame:
    spice = 100e-12
    return pd.DataFrame([{"cell": cell, "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                          "table": table, "input_edge": "rise", "slew": 50e-12 * (k + 1), "load": 2e-15,
                          "liberty": spice * (1 + e / 100), "spice": spice, "err_pct": e, "failure": ""}
                         for k, e in enumerate(errs)])


@pytest.mark.parametrize("case,err,expected", _cases(bounds.OFFGRID.value, [
    f"offgrid-{t}" for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]))
def test_offgrid_gate(case, err, expected):
    """One point just past / inside 5% among points at 1%: the arc's table fails / passes."""
    table = case.split("-", 1)[1]
    v = verify.offgrid_verdicts(_offgrid(table, [1.0, err, -1.0]), CORNER, "rc", left=[], margin=MARGIN,
                                halves=("offgrid",))
    assert len(v) == 1 and v[0].gap_id.endswith(f"/A->Y/negative_unate/{table}")
    assert v[0].gate == f"offgrid/A->Y/negative_unate/{table}"
    assert _status(v) == expected


@pytest.mark.parametrize("kind", ["rc", "plain"])
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_offgrid_gate_one_model_listed(kind, table):
    """offgrid-<kind>-<table>: one model's arc just past 5% beside a model inside it; the listing rules."""
    b = bounds.OFFGRID.value

    def verdicts_of(err, left):
        rows = pd.concat([_offgrid(table, [1.0, err]), _offgrid(table, [1.0, -(b - EPS)], cell=OTHER)])
        return verify.offgrid_verdicts(rows, CORNER, kind, left=left, margin=MARGIN, halves=("offgrid",))
    assert _status(verdicts_of(-(b + EPS), [])) == "FAIL"
    _listed_case(verdicts_of, kind, f"offgrid/A->Y/negative_unate/{table}", b, -(b + EPS), b - EPS)


def test_offgrid_gate_no_rows_is_an_error():
    """offgrid-no-rows-fails: a playback that produced no row is an error, never a pass."""
    with pytest.raises(bounds.GateError, match="no playback row"):
        verify.offgrid_verdicts(_offgrid("cell_fall", []), CORNER, "rc", left=[], margin=MARGIN, halves=("offgrid",))


def test_offgrid_gate_failed_run_fails():
    """offgrid-failed-run-fails: a point ngspice could not run is an infinite error, never a pass."""
    rows = _offgrid("cell_fall", [1.0, np.inf])
    rows.loc[1, ["spice", "failure"]] = [np.nan, "no output crossing"]
    assert _status(verify.offgrid_verdicts(rows, CORNER, "rc", left=[], margin=MARGIN, halves=("offgrid",))) == "FAIL"


# --- on the grid's own points: worst 5% per arc and table, apart from off the grid (issue 55) -------------

def _both(table: str, off: list[float], on: list[float]) -> pd.DataFrame:
    return pd.concat([_offgrid(table, off).assign(where="offgrid"), _offgrid(table, on).assign(where="ongrid")],
                     ignore_index=True)


@pytest.mark.parametrize("case,err,expected", _cases(bounds.OFFGRID.value, ["ongrid"]))
def test_ongrid_gate(case, err, expected):
    """One on-grid point (of five) just past / inside 5%, either sign, the off-grid points within 1%: the
    ongrid verdict fails / passes and the offgrid one passes."""
    v = verify.offgrid_verdicts(_both("cell_fall", [1.0, -1.0], [0.1, err, 0.1, -0.1, 0.2]), CORNER, "rc", left=[],
                                margin=MARGIN)
    by = {x.gate.split("/")[0]: x for x in v}
    assert by["ongrid"].status == expected and by["offgrid"].status == "pass"
    assert by["ongrid"].check.startswith("on-grid") and by["offgrid"].check.startswith("off-grid")


def test_ongrid_rows_missing_fail():
    """A playback whose arc has off-grid rows and no on-grid ones (an old file, or the on-grid half
    removed) is an error naming the arc; so is a file without the `where` column."""
    rows = _both("cell_fall", [1.0], [1.0])
    with pytest.raises(bounds.GateError, match=r"no on-grid playback row for .* A->Y cell_fall"):
        verify.offgrid_verdicts(rows[rows["where"] == "offgrid"], CORNER, "rc", left=[], margin=MARGIN)
    with pytest.raises(bounds.GateError, match="no on-grid playback row"):
        verify.offgrid_verdicts(_offgrid("cell_fall", [1.0]), CORNER, "rc", left=[], margin=MARGIN)
    more = pd.concat([rows, _both("rise_transition", [1.0], [1.0])], ignore_index=True)
    with pytest.raises(bounds.GateError, match="no on-grid playback row for .* A->Y rise_transition"):
        verify.offgrid_verdicts(more[~((more["where"] == "ongrid") & (more.table == "rise_transition"))], CORNER, "rc",
                                left=[], margin=MARGIN)


def test_grid_points_are_the_corners_and_middle():
    from jaggedpin.check import playback
    from jaggedpin.model import Table
    t = Table("delay", [1e-11, 2e-11, 4e-11, 8e-11], [1e-15, 3e-15, 9e-15], [[0.0] * 3] * 4)
    got = {(i, j) for i, j, _, _ in playback.grid_points(t)}
    assert got == {(0, 0), (0, 2), (3, 0), (3, 2), (2, 1)}
    assert all(x == t.index_1[i] and y == t.index_2[j] for i, j, x, y in playback.grid_points(t))
    two = Table("delay", [1e-11, 2e-11], [1e-15, 3e-15], [[0.0] * 2] * 2)
    assert len(playback.grid_points(two)) == 4        # the middle of a 2 x 2 index is its last corner


# --- committed chains: the specification's worst 10%; the median and signs are scores ----------------

def _chain_rows(errs: list[float]) -> pd.DataFrame:
    return pd.DataFrame({"chain": range(len(errs)), "edge": ["rise"] * len(errs), "err_pct": errs})


@pytest.mark.parametrize("case,err,expected", _cases(bounds.CHAINS["worst"].value, ["chains-worst"]))
def test_chains_worst_gate(case, err, expected):
    """One chain just past / inside 10% (either sign) among chains at 0.5%: the worst verdict fails / passes."""
    v = chains.verdicts(_chain_rows([0.5, -0.5, err, 0.5, -0.5]), CORNER, "sky130_fd_sc_hd", "t")
    assert len(v) == 1 and _status(v, chains.chain_id("worst", CORNER, "sky130_fd_sc_hd")) == expected


def test_chains_median_is_a_score_not_a_gate():
    """Every chain at 9.9%: the gate passes (the median is not judged); the scores name the median, the mean
    and the signs."""
    v = chains.verdicts(_chain_rows([9.9, -9.9, 9.9, -9.9, 9.9]), CORNER, "sky130_fd_sc_hd", "t")
    assert _status(v) == "pass"
    sc = dict(chains.scores(_chain_rows([9.9, -9.9, 9.9, -9.9, 9.9])))
    assert sc["median |error|"] == "9.90%" and sc["signs"].startswith("2 of 5 early")


def _stages(chain: int, edge: str, errs: list[float], cells: list[str]) -> pd.DataFrame:
    return pd.DataFrame([{"chain": chain, "edge": edge, "stage": k, "cell": f"sky130_fd_sc_hd__{c}", "pin": "A",
                          "out_edge": "rise", "spice": 500e-12, "sta": 500e-12 + e * 1e-12, "err_s": e * 1e-12}
                         for k, (e, c) in enumerate(zip(errs, cells))])


def _left(model: str, gate: str, value: float):
    from jaggedpin.report import gaps
    return [gaps.LeftOut(model, (gaps.Miss(gate, value, "%", 10.0),), "test", "")]


@pytest.mark.parametrize("order", [False, True])
def test_chain_fault_names_the_worst_stage(order):
    """A chain at -10.5% whose stages err by -200 ps (a2111oi_0) and +30 ps (and2_1), given in either
    order: its verdict is a figure of a2111oi_0's model (the larger |error|, not the first or the signed
    largest); FAIL while not listed, left out once listed with the figure; a chain within 10% gives no
    verdict; a listed chain met again FAILs."""
    cells, errs = ["a2111oi_0", "and2_1"], [-200.0, 30.0]
    if order:
        cells, errs = cells[::-1], errs[::-1]
    rows = pd.DataFrame({"chain": [3, 4], "edge": ["fall", "fall"], "err_pct": [-10.5, -2.0]})
    st = pd.concat([_stages(3, "fall", errs, cells), _stages(4, "fall", [5.0, 1.0], ["inv_4", "buf_2"])])
    model = f"sky130_fd_sc_hd/{CORNER}/rc/a2111oi_0"
    vs = chains.stage_model_verdicts(rows, st, "seed54", CORNER, "sky130_fd_sc_hd", left=[], margin=0.0)
    assert [(v.model, v.gate, v.status) for v in vs] == [(model, "chains/seed54/chain3/fall", "FAIL")]
    assert "a2111oi_0" in vs[0].detail and "-200.0 ps" in vs[0].detail
    listed = _left(model, "chains/seed54/chain3/fall", 10.5)
    assert [v.status for v in chains.stage_model_verdicts(rows, st, "seed54", CORNER, "sky130_fd_sc_hd", left=listed,
                                                    margin=0.0)] == ["left out"]
    met = rows.assign(err_pct=[-9.5, -2.0])
    assert [v.status for v in chains.stage_model_verdicts(met, st, "seed54", CORNER, "sky130_fd_sc_hd", left=listed,
                                                    margin=0.0)] == ["FAIL"]


def test_chains_named_by_gaps_rows():
    from jaggedpin.report import gaps
    left = [gaps.LeftOut(f"sky130_fd_sc_hd/{CORNER}/rc/a2111oi_0",
                         (gaps.Miss("chains/seed54/chain12/fall", 10.3, "%", 10.0),
                          gaps.Miss("accuracy/rise", 11.0, "%", 10.0)), "t", "")]
    assert chains.listed_chains("seed54", left) == {12: ["sky130_fd_sc_hd__a2111oi_0"]}
    assert chains.listed_chains("seed7", left) == {}


# --- pin capacitance: each pin 10%, the median 10% ---------------------------------------------

def _caps(errs: dict[str, float], cell: str = CELL) -> pd.DataFrame:
    return pd.DataFrame([{"corner": CORNER, "cell": cell, "netlist": "rc", "pin": p, "table": "capacitance",
                          "ours": 2e-15 * (1 + e / 100), "shipped": 2e-15, "err_pct": e} for p, e in errs.items()])


@pytest.mark.parametrize("case,err,expected", _cases(bounds.PINCAP["pin"].value, ["pincap-pin"]))
def test_pincap_pin_gate(case, err, expected):
    """One pin just past / inside 10% beside pins at 1%: its own verdict fails / passes (the median of
    the pins would not move: the per-pin gate is what catches one pin x2)."""
    v = accuracy.pincap_verdicts(_caps({"A": err, "B": 1.0, "C": -1.0}), left=[], margin=MARGIN)
    assert _status(v, accuracy.pincap_id(CORNER, "sky130_fd_sc_hd", "rc", "nand2_1/A")) == expected
    assert _status(v, accuracy.pincap_id(CORNER, "sky130_fd_sc_hd", "rc", "median")) == "pass"


def test_pincap_pin_gate_one_model_listed():
    """pincap-pin: one model's pin just past 10% beside a model whose pins are inside; the listing
    rules; the median then counts the written model's pins only."""
    b = bounds.PINCAP["pin"].value

    def verdicts_of(err, left):
        return accuracy.pincap_verdicts(pd.concat([_caps({"A": err, "B": 1.0}), _caps({"A": b - EPS, "B": 1.0}, OTHER)]),
                                        left=left, margin=MARGIN)
    assert _status(verdicts_of(b + EPS, [])) == "FAIL"
    _listed_case(verdicts_of, "rc", "pincap/A", b, b + EPS, b - EPS)
    med = next(v for v in verdicts_of(b + EPS, [_listed("rc", "pincap/A", b + EPS, b)]) if v.gap_id.endswith("/median"))
    assert med.figure == pytest.approx(np.median([b - EPS, 1.0])) and "2 pins of the written models" in med.check


def test_pincap_gate_every_model_left_out_is_an_error():
    """pincap-median-nothing-written-fails: a median over no written model is an error, not a pass."""
    with pytest.raises(bounds.GateError, match="every model"):
        accuracy.pincap_verdicts(_caps({"A": 20.0}), left=[_listed("rc", "pincap/A", 20.0, 10.0)], margin=MARGIN)


@pytest.mark.parametrize("case,err,expected", _cases(bounds.PINCAP["median"].value, ["pincap-median"]))
def test_pincap_median_gate(case, err, expected):
    v = accuracy.pincap_verdicts(_caps({"A": err, "B": err, "C": 0.0}), left=[], margin=MARGIN)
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
    assert plant.fault_verdict(case, good, bad, expect, rows=[]).status == expected


def test_fault_gate_failed_run_on_a_new_table_is_caught():
    """fault-failed-run-on-a-table-the-good-file-lacks-passes: a flipped timing_sense makes the playback
    read cell_rise where the good file's point read cell_fall; ngspice cannot show that edge (an
    infinite error), and a point the good file has no counterpart for is a change, not a failure both
    share."""
    good = _play(GOOD)
    bad = pd.concat([good, _play({("B", "cell_rise"): np.inf}).assign(input_edge="fall")], ignore_index=True)
    assert plant.fault_verdict("flip", good, bad, lambda rp, t: rp == "B", rows=[]).status == "pass"


@pytest.mark.parametrize("row,expected", [
    pytest.param(None, "FAIL", id="fault-not-caught-unlisted-fails"),
    pytest.param("3.0%", "gap", id="fault-not-caught-listed-with-its-move-is-a-gap"),
    pytest.param(f"{3.0 + MARGIN + EPS}%", "FAIL", id="fault-not-caught-moving-less-than-its-row-fails"),
    pytest.param(f"{3.0 - MARGIN - EPS}%", "gap", id="fault-not-caught-moving-more-than-its-row-is-a-gap-to-tighten"),
])
def test_fault_not_caught_is_a_listed_miss(row, expected):
    """A fault the playback does not catch (B cell_fall moved to 3%, inside the 5% tolerance) FAILs
    unless GAPS.md lists it under fault/<name> with its measured move; a row whose move is larger than
    the run's by more than the margin FAILs (the fault now moves less than listed)."""
    good = _play(GOOD)
    bad = _play({**GOOD, ("B", "cell_fall"): 3.0})
    rows = [] if row is None else [gaps.Gap("fault/weak", "f", "> 5%", row, "r", "o")]
    v = plant.fault_verdict("weak", good, bad, lambda rp, t: (rp, t) == ("B", "cell_fall"), rows=rows)
    assert v.status == expected, v.message


# --- the GAPS.md ceiling (figures that are not accuracy figures) ----------------------------------

TOOL_ID = "tools/opensta/x"      # a tool's count of problems: the kind of figure a row may hold


def _row(measured: str, gap_id: str = TOOL_ID) -> gaps.Gap:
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
    v = bounds.judge(TOOL_ID, "x", figure, bounds.Bound(10.0), rows=[_row("12.0% (note)")], margin=MARGIN)
    assert v.status == expected
    if figure < 12.0 - MARGIN and figure > 10.0:
        assert "tightened" in v.message
    if expected == "FAIL" and np.isfinite(figure) and figure > 12:
        assert "12" in v.message and f"{figure:g}" in v.message      # both numbers printed


def test_ceiling_lowered_by_one_point_fails():
    """A row's measured value one point lower than the figure fails it."""
    assert bounds.judge(TOOL_ID, "x", 12.0, bounds.Bound(10.0), rows=[_row("11.0%")], margin=MARGIN).status == "FAIL"


@pytest.mark.parametrize("gap_id", ["accuracy/tt/x/rc/rise", "offgrid/tt/x/rc/A->Y/negative_unate/cell_fall",
                                    "chains/tt/lib/rc/worst", "pincap/tt/lib/rc/median", "path/tt/lib/opensta/rise",
                                    "effort/lib/tt/x/A/rise", "tools/opensta/lib/counter4/clk-to-q-rise"])
def test_an_accuracy_figure_is_never_a_gap(gap_id, tmp_path):
    """accuracy-figure-never-a-gap: over its bound, an accuracy figure of no one model FAILs whatever
    rows are given; a row for it is an error to judge by, and GAPS.md cannot hold one (gaps.read)."""
    assert bounds.judge(gap_id, "x", 10.0 + EPS, bounds.Bound(10.0), rows=[], margin=MARGIN).status == "FAIL"
    assert bounds.judge(gap_id, "x", 10.0 - EPS, bounds.Bound(10.0), rows=[], margin=MARGIN).status == "pass"
    with pytest.raises(bounds.GateError, match="accuracy figure"):
        bounds.judge(gap_id, "x", 12.0, bounds.Bound(10.0), rows=[_row("12.0%", gap_id)], margin=MARGIN)
    (tmp_path / "G.md").write_text("# list\n\nMargin: 0.05 points\n\n| id | figure | bound | measured | reason | owner |\n"
                                   f"|---|---|---|---|---|---|\n| {gap_id} | f | 10% | 12% | r | o |\n")
    with pytest.raises(gaps.GapsError, match="never a figure not yet met"):
        gaps.read(tmp_path / "G.md")


def test_unreadable_rows_are_errors(tmp_path):
    """A measured value that does not open with a number and a unit, a status row with the wrong status,
    a unit other than the check's, and a preamble with no margin: each an error naming the row."""
    with pytest.raises(gaps.GapsError, match="tools/opensta/x"):
        gaps.measured_value(_row("about twelve"))
    with pytest.raises(gaps.GapsError, match="expected the status"):
        gaps.measured_value(_row("12%", "characterise/tt/x/rc"))
    assert gaps.measured_value(_row("7.2% = 0.87 ps")) == (7.2, "%")
    assert gaps.measured_value(_row("failed", "characterise/tt/x/rc")) is None
    assert gaps.measured_value(_row("not run", "notrun/counter4/x")) is None
    with pytest.raises(bounds.GateError, match="ps"):
        bounds.judge(TOOL_ID, "x", 20.0, bounds.Bound(10.0), rows=[_row("12 ps")], margin=MARGIN)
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
    """GAPS.md itself: every row of the figures table reads (a figure that is not an accuracy figure,
    or a status), its preamble states the margin, and its left-out section reads with every model one
    the kit ships."""
    rows = gaps.read()
    assert gaps.margin() > 0
    assert all(gaps.measured_value(g) is not None or gaps.status_of(g) for g in rows)
    assert not [g.id for g in rows if gaps.is_accuracy(g.id)]
    assert gaps.left_out()


def test_every_left_out_row_judged_at_its_figure(tmp_path):
    """Every miss of GAPS.md's left-out section, judged at its own figure: left out; one point worse
    (the list one point lower, what a stale row looks like): FAIL; just inside the bound: FAIL (met)."""
    left = gaps.left_out()
    for row in left:
        for m in row.misses:
            b = bounds.Bound(m.bound, m.unit)
            judge = lambda x: bounds.judge_model(row.model, m.gate, "id", "x", x, b, left=left, margin=MARGIN).status
            assert judge(m.value) == bounds.LEFT, (row.model, m.gate)
            assert judge(m.value + 1.0) == "FAIL", (row.model, m.gate)
            assert judge(m.bound - EPS) == "FAIL", (row.model, m.gate)


# --- the left-out section removed or garbled ------------------------------------------------------

SECTION = f"## {gaps.LEFT_OUT}\n\n| model | misses | run | cause |\n|---|---|---|---|\n"
GOOD_ROW = "| sky130_fd_sc_hd/tt_025C_1v80/rc/inv_1 | accuracy/rise 24.25% > 10% | make, 2026-12-17 | a cause |\n"


def _gaps_file(tmp_path, text: str):
    path = tmp_path / "GAPS.md"
    path.write_text("# list\n\nMargin: 0.05 points\n\n| id | figure | bound | measured | reason | owner |\n"
                    "|---|---|---|---|---|---|\n\n" + text)
    return path


@pytest.mark.parametrize("text,match", [
    pytest.param("", "no section", id="left-out-section-removed-fails"),
    pytest.param(f"## {gaps.LEFT_OUT}\n\nno table\n", "has no table", id="left-out-table-removed-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("24.25% > 10%", "> 10%"), "is not", id="left-out-row-no-figure-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("24.25%", "big"), "is not", id="left-out-row-garbled-figure-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("24.25%", "9.5%"), "does not exceed", id="left-out-row-within-bound-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("accuracy/rise", "accuracy/sideways"), "no known form",
                 id="left-out-row-unknown-gate-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("/inv_1 ", "/nokit_9 "), "no cell", id="left-out-row-unknown-cell-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("sky130_fd_sc_hd/", "nokit/"), "no shipped library",
                 id="left-out-row-unknown-library-fails"),
    pytest.param(SECTION + GOOD_ROW.replace("/rc/", "/c/"), "is not <library>", id="left-out-row-unknown-kind-fails"),
    pytest.param(SECTION + GOOD_ROW + GOOD_ROW, "listed twice", id="left-out-row-twice-fails"),
    pytest.param(SECTION + GOOD_ROW.replace(" make, 2026-12-17 ", " "), "no run", id="left-out-row-no-run-fails"),
    pytest.param(SECTION + GOOD_ROW.replace(" | a cause |", " |"), "cells, expected", id="left-out-row-short-fails"),
])
def test_left_out_section_garbled_fails(tmp_path, text, match):
    """GAPS.md's left-out section removed, emptied of its table or with a row garbled: an error naming
    it (so merge, compare and every gate that reads it stop), never an empty list."""
    with pytest.raises(gaps.GapsError, match=match):
        gaps.left_out(_gaps_file(tmp_path, text))
    assert len(gaps.left_out(_gaps_file(tmp_path, SECTION + GOOD_ROW))) == 1


def test_a_listed_model_in_a_written_library_fails(tmp_path):
    """written-library-holds-a-listed-model-fails, -lacks-an-unlisted-model-fails, -holds-a-stranger-fails:
    liberty.merge.written_problems on a file's cell groups against the cells asked for and the list."""
    row = _listed("rc", "accuracy/rise", 12.0, 10.0)
    lib = tmp_path / "w.lib"

    def held(*cells):
        lib.write_text("library (w) {\n" + "".join(f"  cell ({c}) {{\n  }}\n" for c in cells) + "}\n")
        return merge.written_problems(lib, [CELL, OTHER], LIB, CORNER, "rc", [row])
    assert held(OTHER) == []
    assert any("which GAPS.md leaves out" in p for p in held(OTHER, CELL))
    assert any("lacks" in p for p in held())
    assert any("not among the cells asked for" in p for p in held(OTHER, "sky130_fd_sc_hd__inv_1"))
