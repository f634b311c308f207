"""Release 2: logical effort fitted from ngspice, on a subset (inv_1, nand4_1), and the stack fault
planted by this test in a copy of nand4_1's netlist.

References: ngspice runs at loads the fit never saw, on the fit's own deck and measurement (held-out
points, and the model file played back at f the flow never ran before writing it); the netlist for the
stack's bottom device.  The held-out figures go through their gate (effort.holdout_verdicts), the
stack fault's through tests/plant.py's effort_verdicts (both report.bounds.judge); the
just-past-the-limit tables below drive the same verdicts with synthetic fits (`-k gate` runs them
alone, no build needed).
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path
from types import SimpleNamespace

import pandas as pd
import pytest

from jaggedpin import kit, paths
from jaggedpin.characterize.ports import cell_ports
from jaggedpin.netlist import devices, extract, netlist_path
from jaggedpin.report import bounds, gaps
from jaggedpin.studies import effort
from jaggedpin.studies.effort import fit

import plant

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
CELLS = ["inv_1", "nand4_1"]


@pytest.fixture(scope="module")
def eff(tmp_path_factory):
    """The whole effort flow for the subset, outputs in a fresh folder (netlists from the build)."""
    out = tmp_path_factory.mktemp("effort")
    t0 = time.perf_counter()
    res = effort.run(CELLS, LIB, CORNER, paths.build_dir(), out / "build", out / "reports", jobs=2,
                            log=lambda m: None)
    return SimpleNamespace(res=res, out=out, seconds=time.perf_counter() - t0)


def _cell(name: str) -> str:
    return f"{LIB}__{name}"


def test_tau_and_p_inv(eff, gate):
    """tau and p_inv of inv_1 (extracted) are in the range a 130 nm-class process gives (tau of tens
    of ps, p_inv near 1), and the fit reproduces direct ngspice runs at held-out f and at the model
    file's playback f (never used in the fit) within 5% (inverter_verdicts)."""
    inv = eff.res["inverter"]["capacitive"]
    pb = eff.res["playback"]
    pb = pb[pb.cell == _cell("inv_1")]
    assert len(pb) == 2 * len(effort.PLAYBACK_F)
    gate(inverter_verdicts(inv, pb, LIB, CORNER))


def inverter_verdicts(inv: dict, playback: pd.DataFrame, lib: str, corner: str) -> list[bounds.Verdict]:
    """The inverter's figures, each judged (report.bounds.judge, ids effort/<lib>/<corner>/inv_1/...):
    tau (rise/fall average) over 5 ps and at most 50 ps, each edge's over 0 (bounds.EFFORT_TAU); p_inv
    of each edge and the average over 0.4 and at most 2 (bounds.EFFORT_P_INV); the average fit's error
    at the held-out f=10 and the model file's worst error over its playback runs (inv_1's, both edges)
    within 5% (bounds.EFFORT_HOLDOUT).  The real check and its just-past cases call it."""
    base, name = f"effort/{lib}/{corner}/inv_1", f"effort {lib.split('_')[-1]} {corner} inv_1"
    out = [bounds.judge(f"{base}/tau/{side}", f"{name}: tau (rise/fall avg)", inv["avg"]["tau"] * 1e12,
                        bounds.EFFORT_TAU[side], rows=[]) for side in ("low", "high")]
    out += [bounds.judge(f"{base}/tau/{e}", f"{name}: tau ({e})", inv[e]["tau"] * 1e12, bounds.EFFORT_TAU["edge"],
                         rows=[]) for e in ("rise", "fall")]
    out += [bounds.judge(f"{base}/p_inv/{e}/{side}", f"{name}: p_inv ({e})", inv[e]["p_inv"], bounds.EFFORT_P_INV[side],
                         rows=[]) for e in ("avg", "rise", "fall") for side in ("low", "high")]
    held = inv["avg"]["holdout_err_pct"].get(10.0, math.nan)
    out.append(bounds.judge(f"{base}/avg/holdout-f10", f"{name}: capacitive fit (avg) vs direct run at held-out f=10",
                            abs(held), bounds.EFFORT_HOLDOUT, detail=f"{held:+.2f}%", rows=[]))
    errs = playback.err_pct.abs()
    if errs.empty or errs.isna().any():
        worst, detail = math.nan, f"{len(playback)} playback runs, {int(errs.isna().sum())} without a figure"
    else:
        at = playback.loc[errs.idxmax()]
        worst, detail = float(errs.max()), f"{at.err_pct:+.2f}% at f={at.f:g} {at.edge}, {len(playback)} runs"
    out.append(bounds.judge(f"{base}/playback", f"{name}: model file vs direct run (unseen f)", worst,
                            bounds.EFFORT_HOLDOUT, detail=detail, rows=[]))
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_holdout_bound(eff, gate, cell):
    """Every pin and edge: the linear fit's worst error at the held-out loads (5, 7 inside; 10, 12, 16
    beyond the training range) is within 5% of direct ngspice runs, or within its GAPS.md row's
    ceiling (effort/<lib>/<corner>/<cell>/<pin>/<edge>); a listed pin that meets 5% fails."""
    fits = eff.res["fits"]
    rows = fits[fits.cell == _cell(cell)]
    assert len(rows) == 2 * len(set(rows.pin))
    assert all(set(h) == set(effort.HOLDOUT_F) for h in rows.holdout_f)
    for r in rows.itertuples():     # the report flags the same rows the gate judges over the bound
        assert ("holdout" in r.flagged) == (r.holdout_max_err_pct > effort.TOLERANCE_PCT), (r.pin, r.edge, r.flagged)
    gate(effort.holdout_verdicts(rows, LIB, CORNER))


def test_bottom_nmos_from_netlist():
    """The stack's bottom NMOS of nand4_1 is the NMOS with a diffusion on VGND, read from the netlist."""
    cell = _cell("nand4_1")
    net = netlist_path(cell, "rc", paths.build_dir(), LIB)
    if not net.is_file():
        extract(cell, net.parent, LIB)
    header = kit.header(LIB, CORNER)
    bot = effort.bottom_nmos(net, cell_ports(cell, net, header), header)
    ref = [d for d in devices(net) if "nfet" in d.model and "VGND" in (d.drain, d.source)]
    assert bot["devices"] == [d.name for d in ref]
    assert bot["pin"] == ref[0].gate
    assert bot["stack_pins"] == ["A", "B", "C", "D"]


@pytest.fixture(scope="module")
def stack_fault(eff):
    """nand4_1's netlist copied twice by this test, its stack's bottom NMOS (found from the netlist) at
    2x its length in one and 1x (the no-op, the same code) in the other; each swept and fitted as the
    study does its own cells (fit.make_bench, cell_sweep, fit_cell, the study's tau and driver), and
    compared with the study's own fit of the good netlist."""
    cell = _cell("nand4_1")
    good_net = netlist_path(cell, "rc", paths.build_dir(), LIB)
    header = kit.header(LIB, CORNER)
    bottom = effort.bottom_nmos(good_net, cell_ports(cell, good_net, header), header)
    res = eff.res
    good_fit = res["fits"][res["fits"].cell == cell]
    good_sweep = res["sweeps"]["nand4_1"]
    out = {"bottom": bottom}
    for name, factor in (("fault", 2.0), ("noop", 1.0)):
        net = plant.stack_netlist(good_net, bottom, eff.out / name / f"{cell}.rc.spice", factor)
        b = fit.make_bench(cell, net, f"rc-{name}", eff.out / name / "work", LIB, CORNER, paths.build_dir())
        sw = fit.cell_sweep(b, res["cinv"], log=lambda m: None)
        out[name] = plant.compare_fits(good_fit, fit.fit_cell(sw["points"], res["tau"]), good_sweep["points"],
                                       sw["points"], good_sweep["cin"], sw["cin"])
    return out


def test_fault_effort_bottom_nmos_2L(stack_fault, gate, summary):
    """nand4_1 with its bottom NMOS at twice its length (gate D; A, B and C's devices not planted):
    g on D's falling arc moves by more than the fit's tolerance (its worst training or held-out
    error), its arc delays at every f too, and D is the pin whose g moved most
    (plant.effort_verdicts).  The no-op (the same copy at 1x) moves nothing: all three verdicts FAIL."""
    assert stack_fault["bottom"]["pin"] == "D"
    blank = plant.effort_verdicts(stack_fault["noop"], "D", LIB, CORNER, "nand4_1", rows=[])
    summary("effort fault no-op (nand4_1 bottom NMOS at 1x) caught by nothing",
            f"g {', '.join(v.figure_text for v in blank[:1])}", "not caught", all(not v.ok for v in blank))
    assert all(not v.ok for v in blank), [v.detail for v in blank]
    gate(plant.effort_verdicts(stack_fault["fault"], "D", LIB, CORNER, "nand4_1"))


def test_outputs(eff):
    """effort.csv with the release's columns, effort.md, PNGs, and the model file readable back."""
    rep = eff.out / "reports"
    df = pd.read_csv(rep / "effort.csv")
    assert list(df.columns) == effort.CSV_COLUMNS
    assert set(df.cell) == set(CELLS)
    md = (rep / "effort.md").read_text()
    assert "tau and p_inv" in md and "Planted fault" not in md
    assert list(rep.glob("*.png"))
    entries = effort.read_model(eff.res["model"])
    assert {e["cell"] for e in entries} == {_cell(c) for c in CELLS}
    doc = json.loads(Path(eff.res["model"]).read_text())
    assert all(e["f_max"] == max(effort.TRAIN_F) and e["load_max"] > e["load_min"] > 0 for e in doc["entries"])


def test_textbook():
    """The textbook values the comparison uses (Sutherland, Sproull & Harris; AOI/OAI by sizing)."""
    assert effort.textbook(_cell("nand4_1"), "A")[:2] == (2.0, 4.0)
    assert effort.textbook(_cell("nor3_2"), "A")[:2] == (7 / 3, 3.0)
    assert effort.textbook(_cell("a21oi_1"), "B1")[:2] == (5 / 3, 7 / 3)
    assert effort.textbook(_cell("a2111oi_0"), "A1")[:2] == (10 / 3, 13 / 3)
    with pytest.raises(effort.EffortError):
        effort.textbook(_cell("dfxtp_1"), "D")


def test_cause_jobs_of_one_cell_run_in_folders_of_their_own(monkeypatch, tmp_path):
    """A cell's held-out misses (pins A and B, rise and fall: four fits) are measured side by side in a
    process pool: each job's bench works in its own folder, work/<cell>.cause_<pin>_<output>_<edge>,
    none in the cell's own.  (Synthetic fits; make_bench and curvature_cause stand in: no build.)"""
    from jaggedpin.studies.effort import report
    net = tmp_path / "cell.rc.spice"
    net.write_text("* stands in\n")
    monkeypatch.setattr(report, "netlist_path", lambda *a: net)
    monkeypatch.setattr(fit, "make_bench", lambda cell, netlist, kind, workdir, *a: workdir)
    monkeypatch.setattr(fit, "curvature_cause", lambda b, f, cinv: b)
    rows = pd.concat([_fits(6.0, e, p) for p in ("A", "B") for e in ("rise", "fall")]).to_dict("records")
    out = tmp_path / "effort"
    got = [report._cause_job(("nand2_1", LIB, CORNER, tmp_path, out, 2e-15, r)) for r in rows]
    assert sorted(got) == sorted(out / "work" / f"{_cell('nand2_1')}.cause_{p}_Y_{e}"
                                 for p in ("A", "B") for e in ("rise", "fall"))


# --- the gates just past and just inside their bounds (synthetic fits; no build) -----------------

MARGIN = 0.05       # points; the cases give rows and margin themselves, so GAPS.md does not enter


def _fits(err_pct: float | None, edge: str = "rise", pin: str = "A") -> pd.DataFrame:
    """fit.fit_cell on synthetic points of inv_1: delays on a line at the training f, and at f=10 (held
    out) a delay the line misses by err_pct (fit - ngspice, % of ngspice); the other held-out f on the
    line.  err_pct None: no held-out point at all."""
    pts = []
    for f in effort.TRAIN_F + (effort.HOLDOUT_F if err_pct is not None else ()):
        d = 20e-12 + 10e-12 * f
        if f == 10.0:
            d /= 1 + err_pct / 100
        pts.append({"cell": _cell("inv_1"), "netlist": "rc", "pin": pin, "output": "Y", "edge": edge,
                    "input_edge": "fall" if edge == "rise" else "rise", "side": "{}", "cin": 2e-15, "f": f,
                    "delay": d, "cin_measured": 2e-15})
    return fit.fit_cell(pd.DataFrame(pts), {"rise": 10e-12, "fall": 10e-12})


def _row(gap_id: str, measured: str) -> gaps.Gap:
    return gaps.Gap(gap_id, "synthetic row", "5%", measured, "a test's ceiling", "tests/test_effort.py")


HOLDOUT_ID = {e: effort.holdout_id(LIB, CORNER, "inv_1", "A", e) for e in ("rise", "fall")}
HOLDOUT_CASES = [   # name, held-out error at f=10 (%), edge, GAPS rows, expected status
    ("effort-holdout-rise-+5.1%-fails", 5.1, "rise", [], "FAIL"),
    ("effort-holdout-rise-+4.9%-passes", 4.9, "rise", [], "pass"),
    ("effort-holdout-rise--5.1%-fails", -5.1, "rise", [], "FAIL"),
    ("effort-holdout-rise--4.9%-passes", -4.9, "rise", [], "pass"),
    ("effort-holdout-fall-+5.1%-fails", 5.1, "fall", [], "FAIL"),
    ("effort-holdout-fall-+4.9%-passes", 4.9, "fall", [], "pass"),
    ("effort-holdout-fall--5.1%-fails", -5.1, "fall", [], "FAIL"),
    ("effort-holdout-fall--4.9%-passes", -4.9, "fall", [], "pass"),
    ("effort-holdout-rise-no-held-out-point-fails", None, "rise", [], "FAIL"),
]


@pytest.mark.parametrize("err, edge, rows, status", [c[1:] for c in HOLDOUT_CASES], ids=[c[0] for c in HOLDOUT_CASES])
def test_holdout_gate(err, edge, rows, status):
    """The held-out gate on one synthetic fit: 5% (report.bounds.EFFORT_HOLDOUT) either side, either
    edge (an accuracy figure: no GAPS.md row can hold it, test_holdout_gate_refuses_a_row)."""
    vs = effort.holdout_verdicts(_fits(err, edge), LIB, CORNER)
    assert [v.gap_id for v in vs] == [HOLDOUT_ID[edge]]
    v = vs[0]
    assert v.status == status, (v.figure, v.message)
    assert v.bound == bounds.EFFORT_HOLDOUT and effort.TOLERANCE_PCT == bounds.EFFORT_HOLDOUT.value
    if err is not None:
        assert v.figure == pytest.approx(abs(err), abs=1e-9)
        assert f"{err:+.2f}% at f=10" in v.detail       # the signed error and where
    assert (status == "FAIL") == bool(v.message and not v.ok)


def test_holdout_gate_refuses_a_row():
    """effort-holdout-row-refused: a held-out figure is an accuracy figure of the effort model; a GAPS.md
    row for it is an error (report.bounds.judge), so it cannot stand as a gap."""
    with pytest.raises(bounds.GateError, match="accuracy figure"):
        bounds.judge(HOLDOUT_ID["rise"], "x", 6.0, bounds.EFFORT_HOLDOUT, rows=[_row(HOLDOUT_ID["rise"], "6.0% (f=10)")])


def test_holdout_gate_one_verdict_per_fit():
    """Every (cell, pin, edge) of the fits gets its own verdict and id, and each fails on its own."""
    fits = pd.concat([_fits(1.0, "rise", "A"), _fits(-5.2, "fall", "A"), _fits(3.0, "rise", "B")], ignore_index=True)
    vs = effort.holdout_verdicts(fits, LIB, CORNER)
    assert [(v.gap_id, v.status) for v in vs] == [
        (effort.holdout_id(LIB, CORNER, "inv_1", "A", "rise"), "pass"),
        (effort.holdout_id(LIB, CORNER, "inv_1", "A", "fall"), "FAIL"),
        (effort.holdout_id(LIB, CORNER, "inv_1", "B", "rise"), "pass")]
    assert vs[0].gap_id == f"effort/{LIB}/{CORNER}/inv_1/A/rise"


def _inverter(term: str | None = None, value: float | None = None) -> tuple[dict, pd.DataFrame]:
    """A hand-made inverter fit and its playback with every figure inside its bound (tau 20 ps, each edge
    18 and 22 ps; p_inv 1; 1% at f=10; each playback run 1% off), but `term` at `value`: "tau/avg" (ps),
    "tau/rise" (ps), "p_inv/<avg|rise|fall>", "holdout" (signed %, None: no f=10 figure), "playback/<k>"
    (run k's signed %, None: no run at all)."""
    inv = {"avg": {"tau": 20e-12, "p_inv": 1.0, "holdout_err_pct": {7.0: 0.5, 10.0: 1.0}},
           "rise": {"tau": 18e-12, "p_inv": 1.0}, "fall": {"tau": 22e-12, "p_inv": 1.0}}
    runs = [{"cell": _cell("inv_1"), "edge": e, "f": f, "err_pct": 1.0 if k % 2 else -1.0}
            for k, (e, f) in enumerate((e, f) for e in ("rise", "fall") for f in effort.PLAYBACK_F)]
    what, _, which = (term or "").partition("/")
    if what == "tau":
        inv[which]["tau"] = value * 1e-12
    elif what == "p_inv":
        inv[which]["p_inv"] = value
    elif what == "holdout":
        if value is None:
            del inv["avg"]["holdout_err_pct"][10.0]
        else:
            inv["avg"]["holdout_err_pct"][10.0] = value
    elif what == "playback":
        if value is None:
            runs = []
        else:
            runs[int(which)]["err_pct"] = value
    return inv, pd.DataFrame(runs, columns=["cell", "edge", "f", "err_pct"])


def _past(name: str, term: str, value, status: str):
    return pytest.param(term, value, status, id=f"effort-{name}-{'fails' if status == 'FAIL' else 'passes'}")


INVERTER_CASES = [
    _past("tau-avg-4.99ps", "tau/avg", 4.99, "FAIL"), _past("tau-avg-5ps", "tau/avg", 5.0, "FAIL"),
    _past("tau-avg-5.01ps", "tau/avg", 5.01, "pass"), _past("tau-avg-49.99ps", "tau/avg", 49.99, "pass"),
    _past("tau-avg-50.01ps", "tau/avg", 50.01, "FAIL"),
    _past("tau-rise-0ps", "tau/rise", 0.0, "FAIL"), _past("tau-rise--0.01ps", "tau/rise", -0.01, "FAIL"),
    _past("tau-fall-0ps", "tau/fall", 0.0, "FAIL"), _past("tau-fall-0.01ps", "tau/fall", 0.01, "pass"),
    *[_past(f"p_inv-{e}-{x:g}", f"p_inv/{e}", x, st) for e in ("avg", "rise", "fall")
      for x, st in ((0.39, "FAIL"), (0.4, "FAIL"), (0.41, "pass"), (1.99, "pass"), (2.01, "FAIL"))],
    *[_past(f"holdout-f10-{x:+g}%", "holdout", x, "FAIL" if abs(x) > 5 else "pass") for x in (5.1, 4.9, -5.1, -4.9)],
    _past("holdout-f10-missing", "holdout", None, "FAIL"),
    *[_past(f"playback-run{k}-{x:+g}%", f"playback/{k}", x, "FAIL" if abs(x) > 5 else "pass")
      for k in (0, 5) for x in (5.1, 4.9, -5.1, -4.9)],
    _past("playback-no-run", "playback", None, "FAIL"),
]


@pytest.mark.parametrize("term, value, status", INVERTER_CASES)
def test_inverter_gate(term, value, status):
    """The inverter's gates on a hand-made fit (no build): one term just past its bound on either side
    FAILs (tau: over 5 ps, at most 50 ps, an edge's over 0; p_inv over 0.4, at most 2; the held-out and
    playback errors within 5% either sign), just inside passes; every other term passes.  A playback
    run that fails is named (its f and edge) among the six that pass."""
    vs = inverter_verdicts(*_inverter(term, value), LIB, CORNER)
    failed = [v for v in vs if not v.ok]
    assert [v.status for v in vs if v.ok] == ["pass"] * (len(vs) - len(failed)), vs
    assert ("FAIL" if failed else "pass") == status, [(v.gap_id, v.figure) for v in vs]
    assert len(failed) <= 1, failed
    if term.startswith("playback/") and failed:
        inv, pb = _inverter(term, value)
        at = pb.iloc[int(term.split("/")[1])]
        assert failed[0].detail.startswith(f"{value:+.2f}% at f={at.f:g} {at.edge}"), failed[0].detail
    assert all(v.ok for v in inverter_verdicts(*_inverter(), LIB, CORNER))


def test_holdout_gate_one_corner_fails():
    """effort-holdout-one-corner-fails: the held-out gate at each corner of make's effort runs (tt, ss,
    ff), one corner's fit just past 5% (either sign) while the others are just inside: that corner's
    verdict alone FAILs, its id naming the corner."""
    corners = ("tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95")
    for bad in corners:
        for sign in (+1, -1):
            vs = [v for c in corners for v in effort.holdout_verdicts(
                _fits(sign * (5.1 if c == bad else 4.9)), LIB, c)]
            assert {v.gap_id: v.status for v in vs} == {
                effort.holdout_id(LIB, c, "inv_1", "A", "rise"): "FAIL" if c == bad else "pass" for c in corners}


def _compare(moves: dict, tol: float = 2.0, delay_move: float | None = None) -> pd.DataFrame:
    """plant.compare_fits on synthetic fits of nand4_1's pins A-D, both output edges: g of each (pin, edge)
    moved by moves.get((pin, edge), 0) %, the good fits' worst error (the tolerance) tol %; each arc's
    delay at every f moved by delay_move % (default: as its g)."""
    good, bad, gp, bp = [], [], [], []
    for pin in "ABCD":
        for edge in ("fall", "rise"):
            m = moves.get((pin, edge), 0.0)
            dm = m if delay_move is None else delay_move
            good.append({"pin": pin, "output": "Y", "edge": edge, "g": 2.0, "p": 4.0,
                         "fit_max_err_pct": tol / 2, "holdout_max_err_pct": tol})
            bad.append({"pin": pin, "output": "Y", "edge": edge, "g": 2.0 * (1 + m / 100), "p": 4.0})
            for f in effort.TRAIN_F:
                gp.append({"pin": pin, "edge": edge, "f": f, "delay": 50e-12 + 10e-12 * f})
                bp.append({"pin": pin, "edge": edge, "f": f, "delay": (50e-12 + 10e-12 * f) * (1 + dm / 100)})
    cin = dict.fromkeys("ABCD", 2e-15)
    return plant.compare_fits(pd.DataFrame(good), pd.DataFrame(bad), pd.DataFrame(gp), pd.DataFrame(bp), cin, cin)


BIG = 30.0      # a move far past the tolerance (2%), for the verdicts a case does not probe
FAULT_CASES = [     # name, g moves per (pin, edge), delay move, expected status of (g, delay, most)
    ("effort-fault-move-+2.1%-above-tolerance-passes", {("D", "fall"): 2.1}, BIG, ("pass", "pass", "pass")),
    ("effort-fault-move-+1.9%-below-tolerance-fails", {("D", "fall"): 1.9}, BIG, ("FAIL", "pass", "pass")),
    ("effort-fault-move--2.1%-above-tolerance-passes", {("D", "fall"): -2.1}, BIG, ("pass", "pass", "pass")),
    ("effort-fault-move--1.9%-below-tolerance-fails", {("D", "fall"): -1.9}, BIG, ("FAIL", "pass", "pass")),
    ("effort-fault-delay-+2.1%-above-tolerance-passes", {("D", "fall"): BIG}, 2.1, ("pass", "pass", "pass")),
    ("effort-fault-delay-+1.9%-below-tolerance-fails", {("D", "fall"): BIG}, 1.9, ("pass", "FAIL", "pass")),
    ("effort-fault-delay--2.1%-above-tolerance-passes", {("D", "fall"): BIG}, -2.1, ("pass", "pass", "pass")),
    ("effort-fault-delay--1.9%-below-tolerance-fails", {("D", "fall"): BIG}, -1.9, ("pass", "FAIL", "pass")),
    ("effort-fault-right-pin-+30%-ahead-of-C-+29.9%-passes", {("D", "fall"): BIG, ("C", "fall"): 29.9}, BIG,
     ("pass", "pass", "pass")),
    ("effort-fault-wrong-pin-C-+30.1%-fails", {("D", "fall"): BIG, ("C", "fall"): 30.1}, BIG, ("pass", "pass", "FAIL")),
    ("effort-fault-wrong-pin-A-rise--30.1%-fails", {("D", "fall"): BIG, ("A", "rise"): -30.1}, BIG,
     ("pass", "pass", "FAIL")),
    ("effort-fault-no-op-fails", {}, None, ("FAIL", "FAIL", "FAIL")),
]


@pytest.mark.parametrize("moves, delay_move, status", [c[1:] for c in FAULT_CASES], ids=[c[0] for c in FAULT_CASES])
def test_fault_gate(moves, delay_move, status):
    """The stack fault's verdicts on a synthetic comparison (tolerance 2%): D fall's g and delay move just
    past and just short of it either way; D must be the pin whose g moved most (a FAIL names the
    other pin); a no-op fault fails every verdict."""
    vs = plant.effort_verdicts(_compare(moves, delay_move=delay_move), "D", LIB, CORNER, "nand4_1", rows=[], margin=MARGIN)
    by = {v.gap_id.rsplit("/", 1)[-1]: v for v in vs}
    assert list(by) == ["g", "delay", "most"]
    assert by["g"].gap_id == plant.effort_fault_id(LIB, CORNER, "nand4_1", "D/fall/g")
    assert by["g"].bound == bounds.Bound(2.0, "%", below=False)
    assert tuple(by[k].status for k in ("g", "delay", "most")) == status, [v.message for v in vs]
    if status[2] == "FAIL" and moves:
        other = next(p for p, _ in moves if p != "D")
        assert f"g moved most on pin {other}" in by["most"].message


def test_fault_gate_names_a_missing_row():
    """A comparison without the faulted pin's row is an error naming what it has, not a pass."""
    cmp = _compare({("D", "fall"): BIG})
    with pytest.raises(bounds.GateError, match="pin D fall"):
        plant.effort_verdicts(cmp[cmp.pin != "D"], "D", LIB, CORNER, rows=[], margin=MARGIN)
