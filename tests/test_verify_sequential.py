"""The verification stage's flip-flop part (check.verify.sequential): its boundary search on analytic
push-out curves, its stimulus placed from a header's own thresholds, its measurement on written
waveforms, its rows through the off-grid gate; end to end on dfxtp_1 rc with two planted data faults.

References: push-out curves written here with a known boundary (log-linear, a cliff where the output
stops capturing, a boundary far from the file's value on either side); PWL ramps whose threshold
crossings are worked out by hand from the header's thresholds and derate; waveforms with a known delay,
glitch or wrong-edge move.  For the faults: the same stage on the unchanged file, every group the fault
leaves alone passing as it did, the group it hits failing (tests/plant.py: fault_verdict).
"""
from __future__ import annotations

import math
from dataclasses import replace
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

import plant as faults
from conftest import make_libs
from jaggedpin import kit
from jaggedpin.check import playback
from jaggedpin.check.verify import bench as vbench
from jaggedpin.check.verify import sequential as sq
from jaggedpin.check.verify import wave
from jaggedpin.liberty.read import read_library
from jaggedpin.model import FF, Cell, Pin, Table, TimingGroup
from jaggedpin.model.cell import cell_to_dict
from jaggedpin.netlist import netlist_path

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
FLOP = f"{LIB}__dfxtp_1"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PS = 1e-12


# --- the boundary search on analytic push-out curves ------------------------------------------------

def _search(push, value: float, passing_end: float = 800 * PS, failing_end: float = -800 * PS,
            slope: float | None = None) -> tuple[sq.Search, int]:
    """sq.Search driven as rows() drives it: the passing end, the file's value +-5 ps, then rounds."""
    s = sq.Search(passing_end, failing_end)
    s.add(passing_end, 0.0)
    for d in (-sq.TOLERANCE, sq.TOLERANCE):
        s.add(value + d, push(value + d))
    rounds = 0
    while True:
        xs = s.next_points(slope)
        if not xs:
            return s, rounds
        rounds += 1
        assert rounds <= sq.ROUNDS, s.runs
        for x in xs:
            s.add(x, push(x))


def _log_linear(boundary: float, tau: float = 6 * PS):
    """Push-out 10% at `boundary`, e-fold every tau toward the failing side."""
    return lambda x: sq.PUSH_OUT_PCT * math.exp(-(x - boundary) / tau)


def _cliff(x0: float, tau: float = 2 * PS):
    """No capture below x0 (inf); above it the push-out falls from 40% toward 2%: the boundary where
    2 + 38 exp(-(x - x0)/tau) = 10, x0 + tau ln(38/8)."""
    return lambda x: np.inf if x < x0 else 2.0 + 38.0 * math.exp(-(x - x0) / tau)


@pytest.mark.parametrize("case,push,value,boundary,most_runs", [
    ("log-linear-within-5ps", _log_linear(3.3 * PS), 0.0, 3.3 * PS, 4),
    ("log-linear-at-the-value", _log_linear(-0.2 * PS), 0.0, -0.2 * PS, 4),
    ("cliff-minus-5ps-captures-nothing", _cliff(-4 * PS), 0.0, -4 * PS + 2 * PS * math.log(38 / 8), 6),
    ("boundary-30ps-above-both", _log_linear(30 * PS), 0.0, 30 * PS, 10),
    ("boundary-40ps-below-both", _log_linear(-40 * PS), 0.0, -40 * PS, 10),
    ("cliff-200ps-above-both", _cliff(200 * PS), 0.0, 200 * PS + 2 * PS * math.log(38 / 8), 20),
])
def test_search_closes_on_the_boundary(case, push, value, boundary, most_runs):
    """The final bracket is at most RESOLUTION wide, holds the analytic boundary, and its passing end
    passes and failing end fails; the runs after +-5 ps stay within most_runs."""
    s, _ = _search(push, value)
    assert not s.failure, (case, s.failure)
    (xp, pp), (xf, pf) = s.bracket()
    assert xp - xf <= sq.RESOLUTION * (1 + 1e-6), case
    assert xf <= boundary <= xp, (case, xf / PS, boundary / PS, xp / PS)
    assert pp <= sq.PUSH_OUT_PCT < pf, case
    assert abs(s.boundary() - boundary) <= sq.RESOLUTION / 2 * (1 + 1e-6), case
    assert len(s.runs) - 3 <= most_runs, (case, len(s.runs) - 3, [(x / PS, p) for x, p in s.runs])


def test_search_with_the_table_slope_extends_in_one_run():
    """Both +-5 ps runs pass: with the table's slope of log push-out the first step down lands past the
    boundary at once (a log-linear curve, the slope its own)."""
    tau = 6 * PS
    s, rounds = _search(_log_linear(-20 * PS, tau), 0.0, slope=1 / tau)
    assert not s.failure and abs(s.boundary() + 20 * PS) <= sq.RESOLUTION / 2 * (1 + 1e-6)
    assert rounds <= 3, [(x / PS, p) for x, p in s.runs]


def test_search_failures_name_why():
    """A curve that fails above where it passes is not monotone; a failing end that still passes is no
    boundary: both a failure, never a value."""
    s, _ = _search(lambda x: 5.0 if x < -3 * PS else 20.0, 0.0)
    assert "not monotone" in s.failure
    s, _ = _search(lambda x: 1.0, 0.0, failing_end=-100 * PS)
    assert "still captures" in s.failure


# --- the flop the file describes ---------------------------------------------------------------------

def _flop(timing_type: str = "rising_edge", with_qn: bool = True, clocked_on: str = "CLK") -> Cell:
    """A dfxbp-like model: ff (IQ, IQ_N) clocked on CLK storing D; Q = IQ, Q_N = IQ_N; flat 300 ps tables."""
    tab = Table("delay", [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13], [[3e-10] * 3] * 3)
    group = lambda: TimingGroup("CLK", "non_unate", timing_type, tables={t: tab for t in TABLES})   # noqa: E731
    pins = {"CLK": Pin("CLK", "input", clock=True), "D": Pin("D", "input"),
            "Q": Pin("Q", "output", "IQ", timing=[group()])}
    if with_qn:
        pins["Q_N"] = Pin("Q_N", "output", "IQ_N", timing=[group()])
    return Cell("jp_dff", pins=pins, sequential="ff", ff=FF(("IQ", "IQ_N"), clocked_on, "D"))


def test_the_flop_as_the_file_gives_it():
    """The clock is the pin clocked_on names; Q follows D (the watched output), Q_N its complement;
    a negated clocked_on acts on the falling edge; clear or preset, or a group of another type, is refused
    by name."""
    m = _flop()
    assert sq.clock_pin(m) == "CLK" and sq.acting_rising(m)
    assert sq.after_edge(m, "Q", {"D": 1}) == 1 and sq.after_edge(m, "Q_N", {"D": 1}) == 0
    assert sq.watched_output(m, ["Q_N", "Q"], "D", {}) == "Q"
    assert sq.clock_load(m, "CLK", "Q") == pytest.approx(1e-15)
    assert not sq.acting_rising(_flop(clocked_on="!CLK"))
    m.ff = replace(m.ff, clear="!RESET_B")
    with pytest.raises(vbench.VerifyError, match="clear or preset"):
        sq.clock_pin(m)
    m = _flop()
    m.pins["CLK"].timing.append(TimingGroup("CLK", None, "min_pulse_width"))
    with pytest.raises(vbench.VerifyError, match="min_pulse_width is not verified"):
        sq.rows(SimpleNamespace(model=m))


def _header(**kw):
    """The corner's header with the thresholds and derate made uneven (what the stimulus must follow)."""
    return replace(kit.header(), **{"input_threshold_pct_rise": 40.0, "input_threshold_pct_fall": 60.0,
                                    "slew_lower_threshold_pct_rise": 10.0, "slew_upper_threshold_pct_rise": 90.0,
                                    "slew_lower_threshold_pct_fall": 10.0, "slew_upper_threshold_pct_fall": 90.0,
                                    "slew_derate_from_library": 0.5, **kw})


def _bench(model: Cell, header=None, vdd: float = 1.5):
    """What the stimulus and measurement read of a Bench (no netlist, no ngspice)."""
    header = header or _header()
    cond = vbench.Conditions(header, {"VPWR": vdd}, {p: vdd for p in model.pins})
    return SimpleNamespace(model=model, cond=cond, inputs=model.inputs, outputs=model.outputs)


def _crossing(pwl, level: float, rising: bool) -> float:
    t, v = zip(*pwl)
    c = wave.crossings(np.array(t), np.array(v), level, rising)
    assert len(c) >= 1
    return float(c[0])


@pytest.mark.parametrize("group,data_rising", [("setup_rising", True), ("setup_rising", False),
                                               ("hold_rising", True), ("hold_rising", False)])
def test_constraint_offset_between_input_thresholds(group, data_rising):
    """The data edge sits `offset` from the clock's measured edge, each at its own input threshold of the
    file's header (40% rising, 60% falling, of the pin's 1.5 V), its ramp 0-100% the transition over the
    10-90% thresholds times the 0.5 derate: setup clock - data, hold data - clock."""
    b = _bench(_flop(with_qn=False))
    captured = int(data_rising) if group == "setup_rising" else int(not data_rising)
    h = sq.Held(group, "D", "CLK", "Q", data_rising, captured, captured, 2e-10, 1e-10, 1e-15, 1e-11, 37 * PS)
    p = sq.held_point(b, h)
    s = sq.held_times(b, h)
    t_c = _crossing([x for x in p.pwl["CLK"] if x[0] >= s.edge - 1e-15], 0.6, True)
    level = 0.6 if data_rising else 0.9       # the constrained edge: setup's to the captured level, hold's back
    t_d = _crossing([x for x in p.pwl["D"] if x[0] >= s.data - 1e-15], level, data_rising)
    got = t_c - t_d if group == "setup_rising" else t_d - t_c
    assert got == pytest.approx(37 * PS, abs=1e-18)
    assert s.dramp == pytest.approx(1e-10 * 0.5 / 0.8)         # 0-100%: 100 ps x 0.5 / (90% - 10%)
    assert p.pwl["D"][0][1] == pytest.approx(1.5 * (1 - captured))    # the preload stores the other level
    assert p.tmax == sq.CONSTRAINT_TMAX and p.tstop == pytest.approx(max(s.c_in, s.data + s.dramp) + h.window)


def _held_plot(b, h, q_of_t):
    s = sq.held_times(b, h)
    p = sq.held_point(b, h)
    t = np.unique(np.concatenate([np.linspace(0, s.tstop, 20001), [x for x, _ in p.pwl["CLK"] if x <= s.tstop]]))
    wave_of = lambda pwl: np.interp(t, *zip(*pwl))     # noqa: E731
    return {"time": t, f"v({vbench.node('CLK')})": wave_of(p.pwl["CLK"]), f"v({vbench.node('D')})": wave_of(p.pwl["D"]),
            f"v({vbench.node('Q')})": q_of_t(t, s)}, s


def test_constraint_measurement_delay_glitch_and_settling():
    """Q rising 250 ps after the clock's 40% crossing (a 100 ps linear edge centred there): that delay;
    the same edge dipping 0.3 V (more than GLITCH of 1.5 V) after it: no capture (inf); Q not at 0 V when
    the measured edge starts: a wave error (the preload runs again)."""
    b = _bench(_flop(with_qn=False))
    h = sq.Held("setup_rising", "D", "CLK", "Q", True, 1, 1, 2e-10, 1e-10, 1e-15, 1e-11, 100 * PS)
    edge = lambda t, s: np.clip((t - (s.c_in + 200 * PS)) / 100e-12, 0, 1) * 1.5      # noqa: E731
    plot, s = _held_plot(b, h, edge)
    m = sq.measure_held(b, h, plot)
    assert m["kept"] and m["delay"] == pytest.approx(250 * PS, rel=1e-6)
    assert m["offset"] == pytest.approx(100 * PS, abs=1e-16)
    dip = lambda t, s: edge(t, s) - 0.3 * ((t > s.c_in + 500 * PS) & (t < s.c_in + 600 * PS))    # noqa: E731
    assert not sq.measure_held(b, h, _held_plot(b, h, dip)[0])["kept"]
    assert sq.measure_held(b, h, _held_plot(b, h, dip)[0])["delay"] == np.inf
    with pytest.raises(wave.WaveError, match="preload had not settled"):
        sq.measure_held(b, h, _held_plot(b, h, lambda t, s: edge(t, s) + 0.5)[0])


def _train(timing_type="rising_edge", slew=1e-10):
    m = _flop(timing_type, with_qn=False)
    b = _bench(m)
    tr = sq.Train(0, "Q", "CLK", timing_type, slew, 1e-14, 1e-14, {"D": 0}, {"D": 1}, 1e-11, 0.6e-9, 1e-12)
    return m, b, tr


@pytest.mark.parametrize("timing_type", ["rising_edge", "falling_edge"])
def test_clock_train_data_away_from_every_clock_edge(timing_type):
    """The clock starts at the edge type's inactive level; the data change only between an acting edge
    and the next other edge, a gap from either; A2 and A3 at the point's slew, the others at the data's."""
    _, b, tr = _train(timing_type)
    s = sq.train_times(b, tr)
    p = sq.train_point(b, tr)
    vdd = 1.5
    assert p.pwl["CLK"][0] == (0.0, 0.0 if timing_type == "rising_edge" else vdd)
    clock = [(a, r) for a, r in zip(s.acting, s.ramps)] + [(o, s.back) for o in s.other]
    for k, d in enumerate(s.data):
        assert s.acting[k] + s.ramps[k] + tr.gap <= d + 1e-15 and d + s.data_ramp + tr.gap <= s.other[k] + 1e-15
        assert all(d + s.data_ramp <= t0 + 1e-15 or d >= t0 + r - 1e-15 for t0, r in clock)
    assert s.ramps[1] == pytest.approx(b.cond.ramp("CLK", tr.slew, timing_type == "rising_edge"))
    assert s.ramps[0] == pytest.approx(b.cond.ramp("CLK", tr.data_slew, timing_type == "rising_edge"))
    assert [v for _, v in p.pwl["D"]][::2] == [0.0, vdd, 0.0]      # lo, then hi at D1, lo at D2


def _train_plot(b, tr, move_on: str):
    """Q as a flop acting on `move_on` ("acting" or "other") clock edges makes it: it takes the data
    (lo before D1, hi after, lo after D2) 200 ps after each such edge's ramp starts, over 50 ps."""
    s = sq.train_times(b, tr)
    t = np.linspace(0, s.tstop, 200001)
    p = sq.train_point(b, tr)
    clk = np.interp(t, *zip(*p.pwl["CLK"]))
    d = np.interp(t, *zip(*p.pwl["D"]))
    edges = s.acting if move_on == "acting" else s.other
    q = np.zeros_like(t)
    for e in edges:
        level = float(np.interp(e, t, d)) / 1.5
        q = np.where(t >= e + 200e-12, np.clip(q + (level * 1.5 - q) * np.clip((t - e - 200e-12) / 50e-12, 0, 1),
                                              0, 1.5), q)
    return {"time": t, f"v({vbench.node('CLK')})": clk, f"v({vbench.node('D')})": d, f"v({vbench.node('Q')})": q}


def test_clock_train_measures_the_acting_edges_and_watches_the_others():
    """A flop that acts on the file's edge: both output edges timed from the clock's 40% crossing, none
    on the other edge.  One that acts on the other edge: the output already high at A2 and moving at O1
    and O2, each a row of infinite error on the clock's other edge (the off-grid gate FAILs them)."""
    m, b, tr = _train()
    r = sq.measure_train(b, tr, _train_plot(b, tr, "acting"))
    s = sq.train_times(b, tr)
    c40 = s.acting[1] + s.ramps[1] * 0.4
    assert r["delay_rise"] == pytest.approx(s.acting[1] + 225e-12 - c40, rel=1e-3)
    assert r["transition_rise"] == pytest.approx(40e-12 / 0.5, rel=1e-3)     # 10-90% of 50 ps over 0.5
    assert "other_rise" not in r and "other_fall" not in r
    wrong = sq.measure_train(b, tr, _train_plot(b, tr, "other"))
    assert wrong.get("other_rise") and wrong.get("other_fall") and "already high" in wrong["why_rise"]
    rows = pd.DataFrame(sq.train_rows("jp_dff", [tr], [{"pin": "Q", "related_pin": "CLK", "timing_sense": "non_unate",
                                                        "timing_type": "rising_edge",
                                                        "tables": m.pins["Q"].timing[0].tables}], {0: wrong}),
                        columns=sq.ROW_COLUMNS)
    bad = rows[rows.input_edge == "fall"]
    assert sorted(bad.table) == sorted(TABLES) and not np.isfinite(bad.err_pct).any()
    assert "rises on CLK falling, where a rising_edge group says it does not change" in " ".join(bad.failure)


def _rows_of(m, result):
    tr = sq.Train(0, "Q", "CLK", "rising_edge", 3e-11, 3e-15, 3e-15, {"D": 0}, {"D": 1}, 1e-11, 1e-9, 1e-12)
    g = [{"pin": "Q", "related_pin": "CLK", "timing_sense": "non_unate", "timing_type": "rising_edge",
          "tables": m.pins["Q"].timing[0].tables}]
    return pd.DataFrame(sq.train_rows("jp_dff", [tr], g, {0: result}), columns=sq.ROW_COLUMNS)


@pytest.mark.parametrize("case,kw,expected", [
    ("clock-acting-+4.9%-passes", {"delay_rise": 3e-10 / 1.049}, "pass"),
    ("clock-acting-+5.1%-fails", {"delay_rise": 3e-10 / 1.051}, "FAIL"),
    ("clock-acting--5.1%-fails", {"transition_fall": 3e-10 / 0.949}, "FAIL"),
    ("clock-acting-rise-not-seen-fails", {"delay_rise": None, "transition_rise": None,
                                          "why_rise": "the output stays low"}, "FAIL"),
    ("clock-other-edge-fall-fails", {"other_fall": True}, "FAIL"),
    ("clock-failed-run-fails", {"failure": "jp_dff: not settled"}, "FAIL"),
])
def test_edge_rows_through_the_offgrid_gate(case, kw, expected):
    """The rows into check.playback.offgrid_verdicts unchanged: just inside and past 5%, an output edge
    the acting edge does not show, a move on the other edge, a failed run."""
    r = {"delay_rise": 3e-10, "transition_rise": 3e-10, "delay_fall": 3e-10, "transition_fall": 3e-10, **kw}
    if "failure" in kw:
        r = {"failure": kw["failure"]}
    rows = _rows_of(_flop(with_qn=False), {k: v for k, v in r.items() if v is not None})
    vs = playback.offgrid_verdicts(rows, CORNER, "rc", left=[], margin=0.05, halves=("offgrid",))
    assert ("FAIL" if any(not v.ok for v in vs) else "pass") == expected, case


@pytest.mark.parametrize("case,err_ps,expected", [("setup-4.9ps-passes", 4.9, "pass"),
                                                  ("setup-5.1ps-fails", 5.1, "FAIL"),
                                                  ("setup--5.1ps-fails", -5.1, "FAIL"),
                                                  ("setup-no-boundary-fails", np.inf, "FAIL")])
def test_constraint_rows_through_the_offgrid_gate(case, err_ps, expected):
    """A constraint row (err_ps, err_pct NaN) judged in ps against 5 ps by the same gate."""
    row = {"cell": "jp_dff", "pin": "D", "related_pin": "CLK", "timing_sense": "", "timing_type": "setup_rising",
           "table": "rise_constraint", "input_edge": "rise", "slew": 5e-11, "load": 5e-11, "liberty": 1e-10,
           "spice": 1e-10 - err_ps * PS if np.isfinite(err_ps) else np.nan, "err_pct": np.nan,
           "failure": "" if np.isfinite(err_ps) else "no bracket", "err_ps": err_ps}
    rows = pd.DataFrame([row], columns=sq.ROW_COLUMNS + ["err_ps"])
    vs = playback.offgrid_verdicts(rows, CORNER, "rc", left=[], margin=0.05, halves=("offgrid",))
    assert ("FAIL" if any(not v.ok for v in vs) else "pass") == expected, case


# --- dfxtp_1 rc against ngspice, and two planted data faults ----------------------------------------

@pytest.fixture(scope="module")
def built():
    """dfxtp_1 rc through make (what `make` built is reused)."""
    return make_libs(LIB, CORNER, [FLOP], kinds=("rc",))


def _lib(build):
    return build / "lib" / f"{LIB}__{CORNER}" / f"{FLOP}.lib"


def _stage(build, lib_file, work):
    header, models = read_library(lib_file)
    model = next(m for m in models if m.name == FLOP)
    return vbench.Bench(model, vbench.conditions(header, model), netlist_path(FLOP, "rc", build, LIB), "rc", CORNER,
                        lib_file, work, build)


@pytest.fixture(scope="module")
def good(built, tmp_path_factory):
    """The stage's rows of dfxtp_1's own rc file, off the grid and on it, and the run's counts."""
    work = tmp_path_factory.mktemp("dfxtp_1")
    stats = {}
    b = _stage(built.build, _lib(built.build), work)
    off = sq.rows(b, stats=stats)
    on = sq.rows(b, on_grid=True, stats=stats)
    return SimpleNamespace(off=off, on=on, stats=stats)


def test_flop_against_ngspice(good, gate):
    """dfxtp_1 rc's CLK->Q tables (off the grid and on it) within 5% of this stage's clock train, its
    setup and hold tables within 5 ps of the boundary this stage's search finds (1 ps bracket), through
    check.playback.offgrid_verdicts; the rows carry the old playback's columns."""
    assert list(good.off.columns) == sq.ROW_COLUMNS + ["err_ps"]
    assert list(good.on.columns) == sq.ROW_COLUMNS
    edge = good.off[good.off.timing_type == "rising_edge"]
    assert set(edge.table) == set(TABLES) and (edge.input_edge == "rise").all() and len(edge) == 25 * 4
    held = good.off[good.off.timing_type != "rising_edge"]
    assert set(zip(held.timing_type, held.table)) == {(g, t) for g in sq.CONSTRAINT_TYPES
                                                      for t in ("rise_constraint", "fall_constraint")}
    assert len(held) == 4 * 9 and np.isfinite(held.err_ps).all() and (held.failure == "").all()
    assert good.stats["constraint_transients"] <= 6 * len(held), good.stats   # +-5 ps, references, rounds
    rows = pd.concat([good.off.assign(where="offgrid"), good.on.assign(where="ongrid")], ignore_index=True)
    gate(playback.offgrid_verdicts(rows, CORNER, "rc"))


def _fault(build, work, edit, **kinds):
    lib = faults.edit_library(_lib(build), work / "fault.lib", FLOP, edit)
    return lib, sq.rows(_stage(build, lib, work / "stage"), **kinds)


def test_no_op_copy_is_the_same_model(built, tmp_path):
    """The faults' copies are written by the one writer: with nothing edited, the copy reads back as the
    same model and header, so the stage runs the same points on it (the no-op is the good file's rows)."""
    copy = faults.edit_library(_lib(built.build), tmp_path / "noop.lib", FLOP, lambda m: m)
    (h0, m0), (h1, m1) = read_library(_lib(built.build)), read_library(copy)
    assert h0 == h1 and [cell_to_dict(m) for m in m0] == [cell_to_dict(m) for m in m1]


def test_fault_verify_rising_edge_to_falling_edge(built, good, gate, tmp_path):
    """dfxtp_1's CLK->Q group claiming falling_edge (tests/plant.py: flip_edge): caught on CLK->Q's four
    tables (the output moves on CLK rising, where the file says it does not change, and not on CLK
    falling, where it says it does); the no-op (the good rows) is not caught."""
    expect = lambda rp, t: rp == "CLK" and t in TABLES      # noqa: E731
    _, rows = _fault(built.build, tmp_path, lambda m: faults.flip_edge(m, "CLK"), held=False)
    assert (rows.timing_type == "falling_edge").all()
    moved = rows[rows.input_edge == "rise"]
    assert len(moved) and moved.failure.str.contains("on CLK rising, where a falling_edge group says").all()
    verdict = faults.fault_verdict("rising_edge_to_falling_edge (dfxtp_1, verify)", good.off, rows, expect)
    blank = faults.fault_verdict("rising_edge_to_falling_edge (dfxtp_1, verify), no-op", good.off, good.off, expect)
    assert blank.status == "FAIL", f"a no-op fault passes the check: {blank.detail}"
    assert set(faults.caught(good.off, rows).table) == set(TABLES)
    gate([verdict])


def test_fault_verify_rise_fall_constraint_swapped(built, good, gate, tmp_path):
    """dfxtp_1's setup_rising rise_constraint and fall_constraint swapped on D (tests/plant.py:
    swap_constraints): both tables of the setup group fail (their values tens of ps from the boundary the
    search finds), the hold group's rows pass within 0.5 ps of the good file's boundary; the no-op is not
    caught."""
    expect = lambda rp, t: rp == "CLK" and t in ("rise_constraint", "fall_constraint")      # noqa: E731
    _, rows = _fault(built.build, tmp_path, lambda m: faults.swap_constraints(m, "D", "setup_rising"), edges=False)
    hit = faults.caught(good.off, rows)
    assert set(zip(hit.timing_type, hit.table)) == {("setup_rising", "rise_constraint"),
                                                    ("setup_rising", "fall_constraint")}
    hold = rows[rows.timing_type == "hold_rising"]
    ref = good.off[good.off.timing_type == "hold_rising"]
    assert len(hold) == 18 and (hold.err_ps.abs() <= 5.0).all() and (hold.failure == "").all()
    assert np.allclose(hold.spice.to_numpy(), ref.spice.to_numpy(), rtol=0, atol=0.5e-12)
    name = "rise_fall_constraint_swapped (dfxtp_1 setup_rising, verify)"
    verdict = faults.fault_verdict(name, good.off, rows, expect)
    blank = faults.fault_verdict(f"{name}, no-op", good.off, good.off, expect)
    assert blank.status == "FAIL", f"a no-op fault passes the check: {blank.detail}"
    gate([verdict])
