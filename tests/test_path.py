"""Release 3, the four-stage path: sizing by hand, the wire's Elmore by closed form, the kit's
metal figures against the Magic tech file, SDF text; then the whole flow (ngspice, OpenSTA on
our Liberty, SDF, SPEF) with the issue's 10% bound against the whole-path ngspice run.

The flow test reuses build/ (characterised cells, input capacitances, the effort study's fit of
the path's cells); from an empty build it characterises four cells first (a few minutes).  Its three
figures go through the path gate (path.verdicts: report.bounds.judge); the just-past-the-limit table
below drives the same gate with hand-made delays (`-k gate` runs it alone, no build needed)."""
from __future__ import annotations

import math

import pytest

from jaggedpin import cli, kit, paths
from jaggedpin.report import bounds, gaps
from jaggedpin.studies import path
from jaggedpin.studies.path import flow as pathflow, sdf, spef

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER


# --- closed forms and kit files ------------------------------------------------------------

def test_sizing_textbook_numbers():
    """G = 1 * 5/3 * 5/3 * 1 = 25/9; GH = 125/9; f = (125/9)^(1/4) = 1.9305 (the issue's 1.93).
    Targets from CL = 5 Cin1 backwards: Cin4 = 5/1.9305 = 2.590, Cin3 = 5/3 * 2.590 / 1.9305 = 2.236,
    Cin2 = 5/3 * 2.236 / 1.9305 = 1.930 (units of Cin1); nearest by ratio: 2 (1.93), 2 (2.236: 2 is
    12% off, 4 is 79%), 2 (2.590: ln 1.295 = 0.26 against ln(4/2.59) = 0.43)."""
    cands = {"inv": [("inv_1", 1.0), ("inv_2", 2.0), ("inv_4", 4.0)],
             "nand3": [("nand3_1", 1.0), ("nand3_2", 2.0), ("nand3_4", 4.0)],
             "nor2": [("nor2_1", 1.0), ("nor2_2", 2.0), ("nor2_4", 4.0)]}
    s = pathflow.size_path([1, 5 / 3, 5 / 3, 1], 1.0, cands, "inv_1", "t")
    assert s.G == pytest.approx(25 / 9)
    assert s.F == pytest.approx(125 / 9)
    assert s.f_hat == pytest.approx(1.9305, abs=1e-4)
    assert s.target_cin == pytest.approx([1.0, 1.9305, 2.2361, 2.5900], abs=1e-4)
    assert s.cells == ["inv_1", "nand3_2", "nor2_2", "inv_2"]
    assert s.off_pct[2] == pytest.approx((2 / 2.2361 - 1) * 100, abs=0.01)


def test_elmore_of_pi_line_closed_form():
    """Equal pi segments are exact for the Elmore sum: R C / 2 + R C_pin, whatever N."""
    rc = spef.LayerRC("m", 0.14e-6, 0.125, 25.78e-6, 40.57e-12, "test")
    for n in (1, 5, 20):
        line = spef.RCLine(rc, 1e-3, n)
        r, c = line.r_total, line.c_total
        assert line.elmore(5e-15) == pytest.approx(r * c / 2 + r * 5e-15, rel=1e-12)
        assert sum(line.node_caps()) == pytest.approx(c)


def test_met1_from_techlef_agrees_with_magic_tech():
    """Two kit files, one figure: techlef RPERSQ / CPERSQDIST / EDGECAPACITANCE against Magic's
    resist / defaultareacap / defaultperimeter (nominal style)."""
    t, m = spef.layer_rc("met1"), spef.magic_rc("met1")
    assert t.r_sheet == pytest.approx(m["r_sheet"], rel=1e-3)
    assert t.c_area == pytest.approx(m["c_area"], rel=1e-3)
    assert t.c_edge == pytest.approx(m["c_edge"], rel=1e-3)
    assert t.width == pytest.approx(0.14e-6)


def test_sdf_text_units():
    """TIMESCALE from the header's time_unit; 63.958 ps at 1ns -> 0.063958."""
    h = kit.header()
    text = sdf.sdf_text("d", [sdf.CellDelay("u1", "c", [sdf.IOPath("A", "Y", 63.958e-12, 38.759e-12)])], h)
    assert "(TIMESCALE 1ns)" in text
    assert "(IOPATH A Y (0.063958:0.063958:0.063958) (0.038759:0.038759:0.038759))" in text


# --- the flow -----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    """The CLI's run: the effort study fits what reports/effort.csv lacks, then the path study."""
    return cli.run_path(LIB, CORNER, paths.build_dir(), tmp_path_factory.mktemp("reports"), log=lambda m: None)


def _within(x, ref, pct=path.TOLERANCE_PCT) -> bool:
    return abs(x - ref) / ref * 100 <= pct


def _gated(flow, what: str, edge: str) -> list[bounds.Verdict]:
    """The path gate's verdict on one figure of the flow (path.verdicts judges all six)."""
    vs = [v for v in path.verdicts(path.delays(flow), CORNER, LIB) if v.gap_id == path.path_id(CORNER, LIB, what, edge)]
    assert len(vs) == 1, [v.gap_id for v in vs]
    return vs


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sta_on_our_liberty_within_10pct(flow, edge, gate):
    """OpenSTA on our Liberty against the whole-path ngspice run: within 10% (bounds.PATH)."""
    assert flow["sta"].problems == []
    gate(_gated(flow, "opensta", edge))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_effort_prediction_within_10pct(flow, edge, gate):
    """The effort model with fitted g, p, tau against the whole-path ngspice run: within 10%; without
    the fits (reports/effort.csv) the gate fails, naming the file and `make effort`."""
    gate(_gated(flow, "effort", edge))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sdf_annotated_within_10pct(flow, edge, gate):
    """OpenSTA with our SDF (Liberty delays at the actual slews) against ngspice: within 10%."""
    ref = flow["spice"][edge]["delay"]
    # the ngspice-stage SDF is a round trip: OpenSTA must give back the ngspice sum; each of the four
    # stages is rounded to 1e-6 ns twice (our SDF's 6 decimals, OpenSTA's -digits 6): <= 8 fs in all
    assert flow["sdf"]["spice"]["sta"].delay[edge] == pytest.approx(ref, abs=8e-15)
    gate(_gated(flow, "sdf", edge))


def test_opensta_reads_every_sdf_and_spef_without_warning(flow, summary):
    reports = [r["sta"] for r in flow["sdf"].values()] + [r["report"] for r in flow["wire"]["sta"].values()]
    if flow.get("alt"):
        reports.append(flow["alt"]["sta"])
    probs = [p for r in reports for p in r.problems]
    summary("OpenSTA read_sdf / read_spef warnings", str(len(probs)), "0", not probs)
    assert not probs, probs
    for r in reports:
        assert set(r.delay) == {"rise", "fall"}


def test_wire_three_figures(flow, summary):
    """Elmore, OpenSTA with the SPEF, ngspice with the same network: reported with their errors.
    The wire adds what Elmore says it should to OpenSTA's path (a wire that OpenSTA ignored would
    leave the path delay at the no-wire figure)."""
    w = flow["wire"]
    for edge in ("rise", "fall"):
        ref = w["spice_wire"][edge]
        assert ref > 0
        sta_w = w["sta"]["default"]["wire"][edge]
        summary(f"wire {edge}: Elmore vs ngspice", f"{(w['elmore'] / ref - 1) * 100:+.1f}%", "reported", True)
        summary(f"wire {edge}: OpenSTA+SPEF vs ngspice", f"{(sta_w / ref - 1) * 100:+.1f}%", "reported", True)
        total = w["sta"]["default"]["report"].delay[edge]
        assert total > flow["sta"].delay[edge] + 0.5 * w["elmore"]
        assert _within(total, w["spice"][edge]["delay"])


# --- the path gate just past and just inside its bound (hand-made delays; no build) ----------------

REF = {"rise": 210e-12, "fall": 300e-12}      # whole-path ngspice delays, shaped as the flow's (s)
MARGIN = 0.05       # points; the cases give rows and margin themselves, so GAPS.md does not enter


def _delays(what: str | None = None, edge: str = "rise", err_pct: float | None = 0.0) -> dict:
    """path.delays' shape: every figure equal to ngspice but `what` at `edge`, err_pct % off it (None:
    no figure)."""
    d = {"ngspice": dict(REF), **{w: dict(REF) for w in path.gates.WHAT}}
    if what:
        d[what][edge] = None if err_pct is None else REF[edge] * (1 + err_pct / 100)
    return d


def _row(gap_id: str, measured: str) -> gaps.Gap:
    return gaps.Gap(gap_id, "hand-made row", "10%", measured, "a test's ceiling", "tests/test_path.py")


PATH_CASES = [(f"path-{w}-{e}-{s}{x}%-{'fails' if x > 10 else 'passes'}", w, e, float(f"{s}{x}"), [],
               "FAIL" if x > 10 else "pass")
              for w in ("effort", "opensta", "sdf") for e in ("rise", "fall") for s in "+-" for x in (10.1, 9.9)]
ROW = path.path_id(CORNER, LIB, "opensta", "rise")
PATH_CASES += [
    ("path-effort-rise-missing-fails", "effort", "rise", None, [], "FAIL"),
    ("path-effort-fall-missing-fails", "effort", "fall", None, [], "FAIL"),
    # a GAPS.md row is a ceiling: worse than its measured value by more than the margin fails, equal is a gap,
    # and a figure that meets the bound again fails until the row goes
    ("path-opensta-rise-row-12.0%-+12.1%-fails", "opensta", "rise", 12.1, [_row(ROW, "12.0% (+12.0%)")], "FAIL"),
    ("path-opensta-rise-row-12.0%--12.0%-passes-as-gap", "opensta", "rise", -12.0, [_row(ROW, "12.0% (-12.0%)")], "gap"),
    ("path-opensta-rise-row-12.0%-+9.9%-met-fails", "opensta", "rise", 9.9, [_row(ROW, "12.0% (+12.0%)")], "FAIL"),
]


@pytest.mark.parametrize("what, edge, err, rows, status", [c[1:] for c in PATH_CASES], ids=[c[0] for c in PATH_CASES])
def test_path_gate(what, edge, err, rows, status):
    """The path gate on hand-made delays: 10% (report.bounds.PATH) either side for each figure and edge,
    the signed error in the detail; a missing effort figure fails naming the file and `make effort`; a
    GAPS.md row as a ceiling.  Every other figure sits on ngspice and passes."""
    vs = path.verdicts(_delays(what, edge, err), CORNER, LIB, rows=rows, margin=MARGIN)
    assert [v.gap_id for v in vs] == [path.path_id(CORNER, LIB, w, e) for w in ("effort", "opensta", "sdf")
                                      for e in ("rise", "fall")]
    by = {v.gap_id: v for v in vs}
    v = by.pop(path.path_id(CORNER, LIB, what, edge))
    assert v.status == status, (v.figure, v.message)
    assert v.bound == bounds.PATH and path.TOLERANCE_PCT == bounds.PATH.value
    assert all(o.status == "pass" for o in by.values()), [o.message for o in by.values()]
    if err is None:
        assert str(pathflow.effort_csv()) in v.message and "`make effort`" in v.message
    else:
        assert v.figure == pytest.approx(abs(err), abs=1e-9)
        assert v.detail.startswith(f"{err:+.2f}%")


def test_path_gate_needs_its_reference():
    """No whole-path ngspice delay: an error, not a verdict."""
    d = _delays()
    d["ngspice"]["fall"] = None
    with pytest.raises(bounds.GateError, match="fall"):
        path.verdicts(d, CORNER, LIB, rows=[], margin=MARGIN)
