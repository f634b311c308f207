"""Checks over several corners: one corner just past its limit while the others sit just inside, on
each side of the bound and for each term of the verdict; the failing corner's verdict alone FAILs,
and its id names it.  Every case is hand-made (no build, no ngspice) and goes through the function the
real check calls: report.accuracy's edge_verdicts, constraint_verdicts and pincap_verdicts (the
written libraries' gates, which `make everything` runs at tt, ss and ff), the path at several corners
(studies.path.corners.corner_verdicts, `jaggedpin path-corners`).

Reference: the bounds of report.bounds (the specification's).  The cases pass left=[] / rows=[] (no
GAPS.md rows) or hand-made rows, so they do not depend on what GAPS.md holds today.
"""
from __future__ import annotations

import pandas as pd
import pytest

from jaggedpin.report import accuracy, bounds, gaps
from jaggedpin.studies.path import corners as path_corners
from jaggedpin.studies.path import gates as path_gates
from jaggedpin.studies.path import written as path_written

LIB = "sky130_fd_sc_hd"
CELL = f"{LIB}__nand2_1"
FLOP = f"{LIB}__dfxtp_1"
CORNERS = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
EPS = 0.1       # points past (or inside) a bound
MARGIN = 0.05


def _one_corner(bad: str, sign: int, past: float, inside: float) -> dict[str, float]:
    """Each corner's signed figure: `bad` at sign * past, the others at -sign * inside (the other side,
    so a check that took the signed worst would pick the wrong corner on one of the two signs)."""
    return {c: sign * past if c == bad else -sign * inside for c in CORNERS}


def _statuses(verdicts, key) -> dict:
    return {key(v): v.status for v in verdicts}


# --- accuracy per corner, cell, netlist and edge: rc 10%, plain 25% ------------------------------------

TABLES = {("rise", "delay"): "cell_rise", ("rise", "transition"): "rise_transition",
          ("fall", "delay"): "cell_fall", ("fall", "transition"): "fall_transition"}


def _points(errs: dict[str, float], kind: str, table: str) -> pd.DataFrame:
    """compare_models rows: five points of `table` per corner at that corner's error, and the other
    edge's delay table at 1% (its own verdict passes)."""
    other = "cell_fall" if table in ("cell_rise", "rise_transition") else "cell_rise"
    return pd.DataFrame([{"corner": c, "cell": CELL, "netlist": kind, "table": t, "err_pct": e}
                         for c, err in errs.items() for t, e in ((table, err), (other, 1.0)) for _ in range(5)])


@pytest.mark.parametrize("kind", ["rc", "plain"])
@pytest.mark.parametrize("edge, what", list(TABLES))
@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("bad", CORNERS)
def test_accuracy_one_corner_fails(kind, edge, what, sign, bad):
    """accuracy-<kind>-<edge>-<delay|transition>-one-corner-fails: the edge's median |error| at one
    corner just past the kind's bound (either sign), at the other two just inside (the other sign):
    that corner's verdict FAILs, named by its id and model; the others pass, and so does every other
    edge.  Moved just inside, every corner passes."""
    b = bounds.ACCURACY[kind].value
    vs = accuracy.edge_verdicts(_points(_one_corner(bad, sign, b + EPS, b - EPS), kind, TABLES[(edge, what)]),
                                left=[], margin=MARGIN)
    expect = {accuracy.gap_id(c, CELL, kind, e): "FAIL" if (c, e) == (bad, edge) else "pass"
              for c in CORNERS for e in ("rise", "fall")}
    assert _statuses(vs, lambda v: v.gap_id) == expect, [(v.gap_id, v.figure) for v in vs]
    failed = next(v for v in vs if not v.ok)
    assert failed.model == gaps.model_id(LIB, bad, kind, CELL) and bad in failed.check, failed
    inside = accuracy.edge_verdicts(_points(_one_corner(bad, sign, b - EPS, b - EPS), kind, TABLES[(edge, what)]),
                                    left=[], margin=MARGIN)
    assert all(v.status == "pass" for v in inside), inside


def test_accuracy_one_corner_listed_is_left_out_alone():
    """accuracy-one-corner-listed: the model listed as missing accuracy/rise at ss only (GAPS.md's
    left-out rows are per library, corner and kind): ss is `left out`, tt and ff pass; listed at tt
    instead, ss FAILs (its miss is not listed) and tt FAILs (met again: the row must go)."""
    b = bounds.ACCURACY["rc"].value
    pts = _points(_one_corner("ss_n40C_1v44", +1, b + EPS, b - EPS), "rc", "cell_rise")

    def listed(corner):
        return [gaps.LeftOut(gaps.model_id(LIB, corner, "rc", CELL), (gaps.Miss("accuracy/rise", b + EPS, "%", b),),
                             "tests/test_one_of_several.py", "a test's row")]
    rise = lambda vs: {v.model.split("/")[1]: v.status for v in vs if v.gate == "accuracy/rise"}
    assert rise(accuracy.edge_verdicts(pts, left=listed("ss_n40C_1v44"), margin=MARGIN)) == {
        "tt_025C_1v80": "pass", "ss_n40C_1v44": bounds.LEFT, "ff_100C_1v95": "pass"}
    assert rise(accuracy.edge_verdicts(pts, left=listed("tt_025C_1v80"), margin=MARGIN)) == {
        "tt_025C_1v80": "FAIL", "ss_n40C_1v44": "FAIL", "ff_100C_1v95": "pass"}


# --- setup and hold per corner: the median of |error| over its allowance, 100% ------------------------

def _constraint_points(deltas: dict[str, float], group: str, shipped_ps: float) -> pd.DataFrame:
    """Three points of `group`'s rise_constraint per corner, ours off the shipped value by that corner's
    delta (ps), and the other group's at +1 ps (passes)."""
    rows = []
    for c, d in deltas.items():
        for g in ("setup_rising", "hold_rising"):
            rows += [{"corner": c, "cell": FLOP, "netlist": "rc", "timing_type": g, "table": "rise_constraint",
                      "shipped": shipped_ps * 1e-12, "ours": (shipped_ps + (d if g == group else 1.0)) * 1e-12}
                     for _ in range(3)]
    return pd.DataFrame(rows)


@pytest.mark.parametrize("shipped, allowance", [(200.0, 20.0), (50.0, 10.0)], ids=["10%-of-200ps", "10ps-under-100ps"])
@pytest.mark.parametrize("group", ["setup_rising", "hold_rising"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("bad", CORNERS)
def test_constraint_one_corner_fails(bad, sign, group, shipped, allowance):
    """constraint-<group>-one-corner-fails: one corner's table off the shipped value by its allowance
    plus 0.1% of it (10% of the shipped value, or 10 ps under 100 ps; either sign), the others by the
    allowance less 0.1% of it (the other sign): that corner's verdict alone FAILs; the other group
    passes at every corner."""
    past, inside = allowance * 1.001, allowance * 0.999
    vs = accuracy.constraint_verdicts(_constraint_points(_one_corner(bad, sign, past, inside), group, shipped),
                                      left=[], margin=MARGIN)
    expect = {accuracy.constraint_id(c, FLOP, "rc", g, "rise"): "FAIL" if (c, g) == (bad, group) else "pass"
              for c in CORNERS for g in ("setup_rising", "hold_rising")}
    assert _statuses(vs, lambda v: v.gap_id) == expect, [(v.gap_id, v.figure) for v in vs]


# --- pin capacitance: one corner and library at a time -------------------------------------------------

def _caps(errs: dict[str, float]) -> pd.DataFrame:
    """Pin A of CELL at each corner's error, pin B at 1%."""
    return pd.DataFrame([{"corner": c, "cell": CELL, "netlist": "rc", "pin": p, "table": "capacitance",
                          "ours": 2e-15 * (1 + e / 100), "shipped": 2e-15, "err_pct": e}
                         for c, err in errs.items() for p, e in (("A", err), ("B", 1.0))])


@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("bad", CORNERS)
def test_pincap_one_corner_fails(sign, bad):
    """pincap-pin-one-corner-fails: pin A just past 10% at one corner (either sign), just inside at the
    others: judged corner by corner (as make judges each corner's written library), that corner's pin
    verdict alone FAILs, its id naming the corner; every median passes."""
    pts = _caps(_one_corner(bad, sign, bounds.PINCAP["pin"].value + EPS, bounds.PINCAP["pin"].value - EPS))
    vs = [v for c in CORNERS for v in accuracy.pincap_verdicts(pts[pts.corner == c], left=[], margin=MARGIN)]
    expect = {accuracy.pincap_id(c, LIB, "rc", w): "FAIL" if (c, w) == (bad, "nand2_1/A") else "pass"
              for c in CORNERS for w in ("nand2_1/A", "nand2_1/B", "median")}
    assert _statuses(vs, lambda v: v.gap_id) == expect, [(v.gap_id, v.figure) for v in vs]


def test_pincap_points_of_several_corners_are_refused():
    """pincap-several-corners-refused: points of three corners in one call would be named after the
    first; the gate refuses them, naming each (corner, library), and never passes them."""
    with pytest.raises(bounds.GateError, match="3 \\(corner, library\\) pairs.*ss_n40C_1v44"):
        accuracy.pincap_verdicts(_caps(dict.fromkeys(CORNERS, 1.0)), left=[], margin=MARGIN)
    other = _caps({"tt_025C_1v80": 1.0}).assign(cell=lambda d: d.cell.str.replace(LIB, "sky130_fd_sc_hdll"))
    with pytest.raises(bounds.GateError, match="2 \\(corner, library\\) pairs"):
        accuracy.pincap_verdicts(pd.concat([_caps({"tt_025C_1v80": 1.0}), other]), left=[], margin=MARGIN)


# --- the path at several corners: OpenSTA's multi-corner session against each corner's ngspice, 10% -----

SPICE = {"tt_025C_1v80": {"rise": 210e-12, "fall": 300e-12}, "ss_n40C_1v44": {"rise": 520e-12, "fall": 740e-12},
         "ff_100C_1v95": {"rise": 150e-12, "fall": 205e-12}}


def _sta(errs: dict[tuple[str, str], float]) -> dict[tuple[str, str], float]:
    """OpenSTA's delay per (corner, edge): that corner's ngspice delay moved by errs (%), 1% elsewhere."""
    return {(c, e): SPICE[c][e] * (1 + errs.get((c, e), 1.0) / 100) for c in CORNERS for e in ("rise", "fall")}


def _run_row(corner: str) -> gaps.Gap:
    return gaps.Gap(path_written.run_id(LIB, corner), "hand-made row", "runs", "not run", "a test's row",
                    "tests/test_one_of_several.py")


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [+1, -1], ids=["plus", "minus"])
@pytest.mark.parametrize("bad", CORNERS)
def test_path_corners_one_corner_fails(edge, sign, bad):
    """path-corners-opensta-<edge>-one-corner-fails: OpenSTA's delay at one corner just past 10% of that
    corner's ngspice (either sign), at the others just inside (the other sign): that corner's verdict
    alone FAILs, its id naming the corner (the ngspice delays differ by corner, so a figure judged
    against another corner's run would show); every run verdict passes.  Just inside, all pass."""
    why = dict.fromkeys(CORNERS, "")
    errs = {(c, edge): x for c, x in _one_corner(bad, sign, 10.0 + EPS, 10.0 - EPS).items()}
    vs = path_corners.corner_verdicts(LIB, CORNERS, SPICE, _sta(errs), why, run_rows=[])
    expect = {path_written.run_id(LIB, c): "pass" for c in CORNERS}
    expect.update({path_gates.path_id(c, LIB, "opensta", e): "FAIL" if (c, e) == (bad, edge) else "pass"
                   for c in CORNERS for e in ("rise", "fall")})
    assert _statuses(vs, lambda v: v.gap_id) == expect, [(v.gap_id, v.figure) for v in vs]
    inside = {(c, edge): x for c, x in _one_corner(bad, sign, 10.0 - EPS, 10.0 - EPS).items()}
    assert all(v.ok for v in path_corners.corner_verdicts(LIB, CORNERS, SPICE, _sta(inside), why, run_rows=[]))


def test_path_corners_one_corner_not_run():
    """path-corners-one-corner-not-run: OpenSTA not run at ss (a stage model not written): listed, ss is
    `not run` and its figures are not judged while tt and ff are; unlisted, ss FAILs alone; a figure
    missing at a corner that ran FAILs alone."""
    why = {"tt_025C_1v80": "", "ss_n40C_1v44": "stage models not written: inv_1 left out", "ff_100C_1v95": ""}
    sta = {k: v for k, v in _sta({}).items() if k[0] != "ss_n40C_1v44"}
    vs = path_corners.corner_verdicts(LIB, CORNERS, SPICE, sta, why, run_rows=[_run_row("ss_n40C_1v44")])
    assert _statuses(vs, lambda v: v.gap_id) == {
        path_written.run_id(LIB, "tt_025C_1v80"): "pass", path_written.run_id(LIB, "ss_n40C_1v44"): bounds.NOT_RUN,
        path_written.run_id(LIB, "ff_100C_1v95"): "pass",
        **{path_gates.path_id(c, LIB, "opensta", e): "pass" for c in ("tt_025C_1v80", "ff_100C_1v95")
           for e in ("rise", "fall")}}
    vs = path_corners.corner_verdicts(LIB, CORNERS, SPICE, sta, why, run_rows=[])
    assert [v.gap_id for v in vs if not v.ok] == [path_written.run_id(LIB, "ss_n40C_1v44")]
    del sta[("ff_100C_1v95", "fall")]
    vs = path_corners.corner_verdicts(LIB, CORNERS, SPICE, sta, why, run_rows=[_run_row("ss_n40C_1v44")])
    assert [v.gap_id for v in vs if not v.ok] == [path_gates.path_id("ff_100C_1v95", LIB, "opensta", "fall")]


def test_path_corners_needs_each_corner():
    """path-corners-corner-missing-refused: a corner without its ngspice run or without OpenSTA's
    outcome, a corner's ngspice edge missing, or no corner at all: an error naming it, never a pass."""
    why = dict.fromkeys(CORNERS, "")
    with pytest.raises(bounds.GateError, match="ngspice run at ss_n40C_1v44"):
        path_corners.corner_verdicts(LIB, CORNERS, {c: SPICE[c] for c in CORNERS if c != "ss_n40C_1v44"}, _sta({}), why,
                                     run_rows=[])
    with pytest.raises(bounds.GateError, match="OpenSTA run at ff_100C_1v95"):
        path_corners.corner_verdicts(LIB, CORNERS, SPICE, _sta({}), {c: "" for c in CORNERS[:2]}, run_rows=[])
    with pytest.raises(bounds.GateError, match="fall"):
        path_corners.corner_verdicts(LIB, CORNERS, {**SPICE, "ff_100C_1v95": {"rise": 1e-10}}, _sta({}), why,
                                     run_rows=[])
    with pytest.raises(bounds.GateError, match="no corner"):
        path_corners.corner_verdicts(LIB, (), SPICE, _sta({}), why, run_rows=[])
