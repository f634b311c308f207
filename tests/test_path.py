"""Release 3, the four-stage path: sizing against worked-out figures, the wire's Elmore by closed form, the kit's
metal figures against the Magic tech file, SDF text; then the whole flow with the specification's
10% bound against the whole-path ngspice run, OpenSTA (Liberty, SDF, SPEF) on models of the written
library only.

The flow test reuses build/ (characterised cells, their off-grid playback, input capacitances, the
effort study's fit of the path's cells); from an empty build it characterises and plays back the
path's cells first (a few minutes).  Its models are judged on every accuracy gate; at hd tt a stage
model is left out (GAPS.md), so OpenSTA is not run (judged by report.bounds.judge_run) and the effort
and ngspice figures go through the path gate (path.verdicts: report.bounds.judge).  The
just-past-the-limit tables below drive the same gates with synthetic delays, models and rows (`-k
gate`, `-k written_models`: no build needed)."""
from __future__ import annotations

import re
import shutil

import pytest

from jaggedpin import cli, kit, paths
from jaggedpin.report import bounds, gaps, written
from jaggedpin.studies import path
from jaggedpin.studies.path import flow as pathflow, sdf, spef, written as pathwritten

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER


# --- closed forms and kit files ------------------------------------------------------------

def test_sizing_textbook_numbers():
    """G = 1 * 5/3 * 5/3 * 1 = 25/9; GH = 125/9; f = (125/9)^(1/4) = 1.9305 (1.93 in the specification of the path).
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



def test_sdf_and_spef_hold_no_run_date_and_rerun_byte_identical(tmp_path):
    """Written twice, SDF and SPEF are the same bytes (issue 27): no clock time in either header."""
    h = kit.header()
    cells = [sdf.CellDelay("u1", "c", [sdf.IOPath("A", "Y", 63.958e-12, 38.759e-12)])]
    assert sdf.sdf_text("d", cells, h) == sdf.sdf_text("d", cells, h)
    assert "DATE" not in sdf.sdf_text("d", cells, h)          # optional in SDF 3.0: not written
    net = spef.Net("n1", "u1:Y", "c", [("u2:A", "c")], spef.RCLine(spef.layer_rc("met1"), 100e-6, 4))
    a = spef.write_spef(tmp_path / "a.spef", "d", [net], h).read_bytes()
    b = spef.write_spef(tmp_path / "b.spef", "d", [net], h).read_bytes()
    assert a == b and b'*DATE "none"' in a


# --- the flow -----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def flow(tmp_path_factory):
    """The CLI's run: the effort study fits what reports/effort.csv lacks, then the path study (its
    models gated, OpenSTA on the written library only)."""
    return cli.run_path(LIB, CORNER, paths.build_dir(), tmp_path_factory.mktemp("reports"), log=lambda m: None)


def _gated(flow, what: str, edge: str) -> list[bounds.Verdict]:
    """The path gate's verdict on one figure of the flow (path.verdicts judges them all)."""
    vs = [v for v in path.verdicts(path.delays(flow), CORNER, LIB, flow["why_not"])
          if v.gap_id == path.path_id(CORNER, LIB, what, edge)]
    assert len(vs) == 1, [v.gap_id for v in vs]
    return vs


def test_path_models_gated(flow, gate):
    """Every model the study would write into its libraries (the chosen cells and the fitted sizing's,
    rc, hd tt) judged on each accuracy gate (report.written.model_verdicts: accuracy per edge against
    the kit's tables, pin capacitance, off-grid and on-grid playback against direct ngspice, pin limits against the rule on its tables): each passes, or is
    left out and listed in GAPS.md with the miss."""
    cells = set(flow["model_cells"])
    stages = {s.cell for s in flow["stages"]} | {s.cell for s in (flow["alt"] or {}).get("stages", [])}
    assert cells == stages
    judged = written.by_model(flow["model_verdicts"])
    assert set(judged) == {gaps.model_id(LIB, CORNER, "rc", c) for c in cells}
    for model, vs in judged.items():
        kinds = {v.gate.split("/")[0] for v in vs}
        assert kinds == {"accuracy", "pincap", "offgrid", "ongrid", "limits", "entries"}, (model, kinds)
        assert {v.gate for v in vs} >= {"accuracy/rise", "accuracy/fall"}, model
    gate(flow["model_verdicts"])


def test_opensta_not_run_on_left_out_stage_models(flow, gate):
    """hd tt: stage 1 (inv_1, rc) is left out of the written libraries (GAPS.md), so OpenSTA, the SDF
    and the SPEF wire are not run and no path library is written; the run is `not run`, listed in
    GAPS.md (notrun/path/<lib>/<corner>), and every stage model not written is named with its misses."""
    assert flow["sta"] is None and flow["sdf"] is None and flow["wire"] is None and flow["lib_file"] is None
    assert not (paths.build_dir() / "path" / "path.lib").exists()
    listed = gaps.left_out_of(LIB, CORNER, "rc")
    out = [s.cell for s in flow["stages"] if s.cell in listed]
    assert f"{LIB}__inv_1" in out
    assert all(f"{c.split('__')[-1]} left out (" in flow["why_not"] for c in out), flow["why_not"]
    run = path.verdicts(path.delays(flow), CORNER, LIB, flow["why_not"])[0]
    assert run.gap_id == path.run_id(LIB, CORNER)
    assert run.status == bounds.NOT_RUN, run.message
    assert flow["verdicts"][0] == run
    gate([run])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_effort_prediction_within_10pct(flow, edge, gate):
    """The effort model with fitted g, p, tau against the whole-path ngspice run: within 10%; without
    the fits (reports/effort.csv) the gate fails, naming the file and `make effort`."""
    gate(_gated(flow, "effort", edge))


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_whole_path_ngspice_runs(flow, edge):
    """The whole-path ngspice run uses no Liberty: it runs whatever the written library holds.  Its
    path delay is the sum of its stage delays (each measured input threshold to output threshold, the
    same 50% at every node: the crossings telescope), and every figure is a positive time."""
    sp = flow["spice"][edge]
    assert sp["delay"] > 0 and sp["input_transition"] > 0
    assert all(d > 0 for d in sp["stage_delay"])
    assert sum(sp["stage_delay"]) == pytest.approx(sp["delay"], abs=1e-15)


def test_report_renders_without_opensta(flow):
    """reports/path.md says OpenSTA did not run, why (each stage model not written with its misses),
    and keeps the sizing, effort and ngspice figures, each naming its run."""
    text = flow["report"].read_text()
    assert "**OpenSTA on the path: not run**" in text and flow["why_not"] in text
    for part in ("## Sizing", "## Delays per edge", "| ngspice, whole path |", "| effort, fitted g/p/tau |",
                 "## Verdicts", flow["run"]):
        assert part in text, part
    assert "OpenSTA, our Liberty |" not in text
    csv = (flow["report"].parent / "path.csv").read_text()
    assert "OpenSTA" not in csv and "effort, fitted g/p/tau" in csv


@pytest.fixture(scope="module")
def every_model_written(flow, tmp_path_factory):
    """flow.run as it runs when every stage model is written: synthetic verdicts (each model's accuracy
    gate passes) stand in for written.gate, and merge is given no left-out row.  A build folder of its
    own links the project's per-cell results, netlists and the path's fits (the flow fixture made them),
    so no written library of the project holds a left-out model.  The OpenSTA parts run on the models
    as characterised: their accuracy is not judged here, only that the parts run and agree with
    themselves."""
    b = tmp_path_factory.mktemp("build")
    src = paths.build_dir().resolve()
    for d in ("lib", "netlists", "models", "cache", "layout"):
        if (src / d).is_dir():
            (b / d).symlink_to(src / d, target_is_directory=True)
    (b / "path").mkdir()
    shutil.copy(src / "path" / "cin.json", b / "path" / "cin.json")
    (b / "path" / "effort").symlink_to(src / "path" / "effort", target_is_directory=True)

    def passing(cells, lib, corner, build, log=None, left=None):
        return [bounds.judge_model(gaps.model_id(lib, corner, "rc", c), "accuracy/rise", f"accuracy/{corner}/{c}/rc/rise",
                                   "synthetic: every gate passes", 1.0, bounds.ACCURACY["rc"], left=[])
                for c in dict.fromkeys(cells)]
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(pathwritten, "gate", passing)
        res = pathflow.run(LIB, CORNER, b, log=lambda m: None, left=[])
    res["run"] = "tests/test_path.py (synthetic verdicts)"
    res["verdicts"] = path.verdicts(path.delays(res), CORNER, LIB, res["why_not"])
    res["report"] = path.report.write(res, tmp_path_factory.mktemp("reports"))
    return res


def test_opensta_parts_run_when_every_stage_model_is_written(every_model_written, summary):
    """Every stage model written: the path library holds the four stages, OpenSTA reads it, both SDF
    files and the SPEF without a warning and reports both edges; the ngspice-stage SDF is a round trip
    (OpenSTA gives back the ngspice sum: each of the four stages rounded to 1e-6 ns twice, our SDF's 6
    decimals and OpenSTA's -digits 6, <= 8 fs in all); the wire adds to OpenSTA's path what Elmore says
    it should (a wire OpenSTA ignored would leave the path at the no-wire figure); the report shows it."""
    res = every_model_written
    assert res["why_not"] == "" and res["lib_file"].is_file()
    held = set(re.findall(r"^\s*cell\s*\(\s*\"?([^\s\")]+)", res["lib_file"].read_text(), re.MULTILINE))
    assert held == {s.cell for s in res["stages"]}
    reports = [res["sta"]] + [r["sta"] for r in res["sdf"].values()] + [r["report"] for r in res["wire"]["sta"].values()]
    reports += [res["alt"]["sta"]] if res.get("alt") else []
    probs = [p for r in reports for p in r.problems]
    summary("OpenSTA read_liberty / read_sdf / read_spef warnings (every model written, synthetic verdicts)", str(len(probs)), "0",
            not probs)
    assert not probs, probs
    assert all(set(r.delay) == {"rise", "fall"} for r in reports)
    w = res["wire"]
    for edge in ("rise", "fall"):
        assert res["sdf"]["spice"]["sta"].delay[edge] == pytest.approx(res["spice"][edge]["delay"], abs=8e-15)
        assert w["spice_wire"][edge] > 0
        assert w["sta"]["default"]["report"].delay[edge] > res["sta"].delay[edge] + 0.5 * w["elmore"]
    text = res["report"].read_text()
    assert "OpenSTA on the path: ran" in text and "| OpenSTA, our Liberty |" in text and "path.liberty.sdf" in text


def test_leftover_notrun_row_fails_when_opensta_runs(every_model_written):
    """OpenSTA ran on the path: GAPS.md's notrun row for it (while it stands) makes the run FAIL until it
    goes; without one the run passes (report.bounds.judge_run)."""
    run = every_model_written["verdicts"][0]
    assert run.gap_id == path.run_id(LIB, CORNER) and run.detail == "ran"
    assert run.status == ("FAIL" if gaps.find(path.run_id(LIB, CORNER)) else "pass"), run.message
    assert path.verdicts(path.delays(every_model_written), CORNER, LIB, "", run_rows=[_notrun_row()])[0].status == "FAIL"
    assert path.verdicts(path.delays(every_model_written), CORNER, LIB, "", run_rows=[])[0].status == "pass"


# --- the path gate just past and just inside its bound (synthetic delays; no build) ----------------

REF = {"rise": 210e-12, "fall": 300e-12}      # whole-path ngspice delays, shaped as the flow's (s)
# the same path with its wire (a figure judged against the wrong run would be 10-20% off)
REFS = {"ngspice": REF, "ngspice_wire": {"rise": 240e-12, "fall": 345e-12}}
MARGIN = 0.05       # points; the model cases give their left-out rows and margin themselves
STAGE_CELLS = [f"{LIB}__{c}" for c in ("inv_1", "nand3_2", "nor2_2", "inv_2")]


def _delays(what: str | None = None, edge: str = "rise", err_pct: float | None = 0.0, opensta: bool = True) -> dict:
    """path.delays' shape: every figure equal to its ngspice reference (the wire's: the path with the
    wire) but `what` at `edge`, err_pct % off it (None: no figure); without the OpenSTA figures (and the
    wire's reference) where OpenSTA did not run."""
    whats = [w for w in path.gates.WHAT if opensta or w not in path.gates.OPENSTA]
    ref = {w: REFS[path.gates.REFERENCE.get(w, "ngspice")] for w in whats}
    d = {"ngspice": dict(REF), **({"ngspice_wire": dict(REFS["ngspice_wire"])} if opensta else {}),
         **{w: dict(ref[w]) for w in whats}}
    if what:
        d[what][edge] = None if err_pct is None else ref[what][edge] * (1 + err_pct / 100)
    return d


def _notrun_row() -> gaps.Gap:
    return gaps.Gap(path.run_id(LIB, CORNER), "synthetic row", "runs", "not run", "a test's row", "tests/test_path.py")


PATH_CASES = [(f"path-{w}-{e}-{s}{x}%-{'fails' if x > 10 else 'passes'}", w, e, float(f"{s}{x}"),
               "FAIL" if x > 10 else "pass")
              for w in ("effort", "opensta", "sdf", "wire") for e in ("rise", "fall") for s in "+-" for x in (10.1, 9.9)]
PATH_CASES += [
    ("path-effort-rise-missing-fails", "effort", "rise", None, "FAIL"),
    ("path-effort-fall-missing-fails", "effort", "fall", None, "FAIL"),
    ("path-opensta-fall-missing-fails", "opensta", "fall", None, "FAIL"),
    ("path-wire-rise-missing-fails", "wire", "rise", None, "FAIL"),
]


@pytest.mark.parametrize("what, edge, err, status", [c[1:] for c in PATH_CASES], ids=[c[0] for c in PATH_CASES])
def test_path_gate(what, edge, err, status):
    """The path gate on synthetic delays, OpenSTA having run (every stage model written, no notrun row):
    10% (report.bounds.PATH) either side for each figure and edge, the signed error in the detail; a
    missing effort figure fails naming the file and `make effort`, a missing OpenSTA figure naming
    OpenSTA's report.  Every other figure sits on ngspice and passes."""
    vs = path.verdicts(_delays(what, edge, err), CORNER, LIB, "", run_rows=[])
    assert [v.gap_id for v in vs] == [path.run_id(LIB, CORNER)] + [
        path.path_id(CORNER, LIB, w, e) for w in ("effort", "opensta", "sdf", "wire") for e in ("rise", "fall")]
    by = {v.gap_id: v for v in vs}
    v = by.pop(path.path_id(CORNER, LIB, what, edge))
    assert v.status == status, (v.figure, v.message)
    assert v.bound == bounds.PATH and path.TOLERANCE_PCT == bounds.PATH.value
    assert all(o.status == "pass" for o in by.values()), [o.message for o in by.values()]
    if err is None:
        assert (str(pathflow.effort_csv()) in v.message and "`make effort`" in v.message) if what == "effort" \
            else "OpenSTA reported no path" in v.message
    else:
        assert v.figure == pytest.approx(abs(err), abs=1e-9)
        assert v.detail.startswith(f"{err:+.2f}%")


ROW_CASES = [(f"path-{w}-{e}-row-refused", w, e) for w in ("effort", "opensta", "sdf", "wire") for e in ("rise", "fall")]


@pytest.mark.parametrize("what, edge", [c[1:] for c in ROW_CASES], ids=[c[0] for c in ROW_CASES])
def test_path_gate_refuses_a_row(what, edge, monkeypatch):
    """A path figure is an accuracy figure of no one model: a GAPS.md row for it is refused (GateError),
    within its bound or not; GAPS.md holding one is refused when read (GapsError)."""
    gid = path.path_id(CORNER, LIB, what, edge)
    row = gaps.Gap(gid, "synthetic row", "10%", "12.0% (+12.0%)", "a test's ceiling", "tests/test_path.py")
    monkeypatch.setattr(gaps, "read", lambda *a, **k: [row])
    for err in (12.0, 0.0):
        with pytest.raises(bounds.GateError, match=re.escape(gid)):
            path.verdicts(_delays(what, edge, err), CORNER, LIB, "", run_rows=[])


def test_gaps_md_with_a_path_row_is_refused(tmp_path):
    """GAPS.md's reader refuses a row for a path figure, naming it."""
    gid = path.path_id(CORNER, LIB, "opensta", "rise")
    text = gaps.GAPS.read_text().replace(
        "| id | figure | bound | measured | reason | owner |\n|---|---|---|---|---|---|\n",
        "| id | figure | bound | measured | reason | owner |\n|---|---|---|---|---|---|\n"
        f"| {gid} | synthetic | 10% | 12.0% | a test's row | tests/test_path.py |\n", 1)
    assert gid in text
    f = tmp_path / "GAPS.md"
    f.write_text(text)
    with pytest.raises(gaps.GapsError, match=re.escape(gid)):
        gaps.read(f)


def test_path_gate_needs_its_reference():
    """No whole-path ngspice delay, or no run of the path with its wire for the wire's figures: an error,
    not a verdict."""
    d = _delays()
    d["ngspice"]["fall"] = None
    with pytest.raises(bounds.GateError, match="fall"):
        path.verdicts(d, CORNER, LIB, "", run_rows=[])
    d = _delays()
    d["ngspice_wire"]["rise"] = None
    with pytest.raises(bounds.GateError, match="rise"):
        path.verdicts(d, CORNER, LIB, "", run_rows=[])
    d = _delays()
    del d["ngspice_wire"]
    with pytest.raises(bounds.GateError, match="ngspice_wire"):
        path.verdicts(d, CORNER, LIB, "", run_rows=[])


# --- OpenSTA runs on the written library only (synthetic models and rows; no build) -----------------

def _stage_verdicts(figures: dict[str, float], left: list[gaps.LeftOut]) -> list[bounds.Verdict]:
    """Each stage model's accuracy/rise gate (report.bounds.judge_model) at the given figure (% against the
    rc bound of 10%; 5% where not given), judged by the synthetic left-out rows."""
    out = []
    for c in STAGE_CELLS:
        short = c.split("__")[-1]
        model = gaps.model_id(LIB, CORNER, "rc", c)
        out.append(bounds.judge_model(model, "accuracy/rise", f"accuracy/{CORNER}/{c}/rc/rise", f"{short} rc rise",
                                      figures.get(short, 5.0), bounds.ACCURACY["rc"], left=left, margin=MARGIN))
    return out


def _left(short: str, value: float) -> gaps.LeftOut:
    return gaps.LeftOut(gaps.model_id(LIB, CORNER, "rc", short), (gaps.Miss("accuracy/rise", value, "%", 10.0),),
                        "tests/test_path.py", "synthetic row")


# (name, stage figures, left-out rows, notrun rows, OpenSTA runs, the run's verdict, the stage models' statuses)
RUN_CASES = [
    ("path-opensta-not-run-listed-passes", {"inv_1": 24.25}, [_left("inv_1", 24.25)], [_notrun_row()], False,
     bounds.NOT_RUN, {"inv_1": "left out"}),
    ("path-opensta-not-run-unlisted-fails", {"inv_1": 24.25}, [_left("inv_1", 24.25)], [], False, "FAIL",
     {"inv_1": "left out"}),
    ("path-stage-model-miss-unlisted-fails-opensta-not-run", {"inv_2": 14.26}, [], [_notrun_row()], False, bounds.NOT_RUN,
     {"inv_2": "FAIL"}),
    ("path-opensta-ran-leftover-row-fails", {}, [], [_notrun_row()], True, "FAIL", {}),
    ("path-opensta-ran-passes", {}, [], [], True, "pass", {}),
]


@pytest.mark.parametrize("figures, left, rows, runs, status, models", [c[1:] for c in RUN_CASES],
                         ids=[c[0] for c in RUN_CASES])
def test_opensta_runs_on_written_models_only(figures, left, rows, runs, status, models):
    """A stage model left out (listed) or missing a gate unlisted (its own verdict FAILs) keeps OpenSTA off
    the path: the OpenSTA and SDF figures are not judged, and the run is `not run` where a notrun row
    lists it, FAIL where none does; the effort figures are judged all the same.  Every stage model
    written: OpenSTA runs, and a leftover notrun row FAILs (judge_run)."""
    mv = _stage_verdicts(figures, left)
    assert {v.model.split("/")[-1]: pathwritten.model_status([v]) for v in mv if v.status != "pass"} == models
    why = pathwritten.why_not(pathwritten.not_written(STAGE_CELLS, LIB, CORNER, mv))
    assert (why == "") == runs
    for short, st in models.items():
        assert f"{short} {st} (accuracy/rise {figures[short]:.2f}% > 10%)" in why, why
    vs = path.verdicts(_delays(opensta=runs), CORNER, LIB, why, run_rows=rows)
    run = vs[0]
    assert run.gap_id == path.run_id(LIB, CORNER) and run.status == status, run.message
    assert run.detail == ("ran" if runs else why)
    whats = ("effort", "opensta", "sdf", "wire") if runs else ("effort",)
    assert [v.gap_id for v in vs[1:]] == [path.path_id(CORNER, LIB, w, e) for w in whats for e in ("rise", "fall")]
    assert all(v.status == "pass" for v in vs[1:])


def test_opensta_figures_must_match_the_run():
    """OpenSTA figures for a run that did not run, or none for one that ran: an error, not a verdict."""
    with pytest.raises(bounds.GateError, match="did not run"):
        path.verdicts(_delays(opensta=True), CORNER, LIB, "stage models not written: inv_1 left out", run_rows=[])
    with pytest.raises(bounds.GateError, match="ran"):
        path.verdicts(_delays(opensta=False), CORNER, LIB, "", run_rows=[])


def test_a_stage_model_no_gate_judged_is_an_error():
    """A stage model with no verdict is never written unjudged."""
    mv = _stage_verdicts({}, [])[:-1]
    with pytest.raises(bounds.GateError, match="inv_2"):
        pathwritten.not_written(STAGE_CELLS, LIB, CORNER, mv)
