"""Release 3, the four-stage path: sizing by hand, the wire's Elmore by closed form, the kit's
metal figures against the Magic tech file, SDF text; then the whole flow (ngspice, OpenSTA on
our Liberty, SDF, SPEF) with the issue's 10% bound against the whole-path ngspice run.

The flow test reuses build/ (characterised cells, input capacitances, the effort study's fit of
the path's cells); from an empty build it characterises four cells first (a few minutes)."""
from __future__ import annotations

import math

import pytest

from jaggedpin import cli, kit, paths
from jaggedpin.studies import path
from jaggedpin.studies.path import flow as pathflow, sdf, spef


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
    return cli.run_path(kit.DEFAULT_LIB, kit.DEFAULT_CORNER, paths.build_dir(), tmp_path_factory.mktemp("reports"),
                        log=lambda m: None)


def _within(x, ref, pct=path.TOLERANCE_PCT) -> bool:
    return abs(x - ref) / ref * 100 <= pct


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sta_on_our_liberty_within_10pct(flow, edge, summary):
    ref, d = flow["spice"][edge]["delay"], flow["sta"].delay[edge]
    ok = _within(d, ref)
    summary(f"path {edge}: OpenSTA (our Liberty) vs ngspice", f"{(d / ref - 1) * 100:+.1f}%", "10%", ok)
    assert flow["sta"].problems == []
    assert ok


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_effort_prediction_within_10pct(flow, edge, summary):
    d = flow["pred_fit"][edge]["delay"]
    if d is None:
        pytest.skip(f"fitted g, p, tau not available ({pathflow.effort_csv()} missing)")
    ref = flow["spice"][edge]["delay"]
    ok = _within(d, ref)
    summary(f"path {edge}: effort (fitted) vs ngspice", f"{(d / ref - 1) * 100:+.1f}%", "10%", ok)
    assert ok


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sdf_annotated_within_10pct(flow, edge, summary):
    ref = flow["spice"][edge]["delay"]
    lib_sdf = flow["sdf"]["liberty"]["sta"]
    ok = _within(lib_sdf.delay[edge], ref)
    summary(f"path {edge}: OpenSTA + our SDF vs ngspice", f"{(lib_sdf.delay[edge] / ref - 1) * 100:+.1f}%", "10%", ok)
    assert ok
    # the ngspice-stage SDF is a round trip: OpenSTA must give back the ngspice sum; each of the four
    # stages is rounded to 1e-6 ns twice (our SDF's 6 decimals, OpenSTA's -digits 6): <= 8 fs in all
    assert flow["sdf"]["spice"]["sta"].delay[edge] == pytest.approx(ref, abs=8e-15)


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
