"""Flip-flops (issue 21) against direct transistor-level runs: dfxtp_1's rising_edge tables played back
at off-grid points by a clock train of the playback's own (check.clock_edges), and a planted edge fault.

References: ngspice on the cell's netlist under a clock train whose acting edge and data levels are
read from the file under test (its ff group and timing_type), not the characterisation's preload
scheme (arcs/clock_to_output.py).  Not an independent simulation: the playback shares the
characterisation's deck template (sim.deck), ramp and PWL helpers (wave.stimulus), crossing and
transition code (wave.measure) and runner (characterize.runner.run); its own are the edge sequence,
the edge it times and the other edges it watches.
The figures go through the playback's own gate (check.playback.offgrid_verdicts) and the planted-fault
verdict of the tests (tests/plant.py: fault_verdict).
"""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin import kit
from jaggedpin.arcs import constraint
from jaggedpin.check import clock_edges, setup_hold
from jaggedpin.check import playback as verify
from jaggedpin.liberty.read import read_models
from jaggedpin.model import FF, Cell, Pin, Table, TimingGroup
from jaggedpin.netlist import netlist_path
from jaggedpin.paths import out_dir

import plant as faults
from conftest import make_libs

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
FLOP = f"{LIB}__dfxtp_1"
KINDS = ("rc", "plain")
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


# --- without ngspice: what the file says the output does, the stimulus, the rows -----------------

def _flop(timing_type: str = "rising_edge", with_qn: bool = True) -> Cell:
    """A dfxbp-like model: ff (IQ, IQ_N) clocked on CLK storing D; Q = IQ, Q_N = IQ_N; flat 2-D tables."""
    tab = Table("delay", [1e-11, 1e-10, 1e-9], [1e-15, 1e-14, 1e-13], [[3e-10] * 3] * 3)
    group = lambda: TimingGroup("CLK", "non_unate", timing_type, tables={t: tab for t in TABLES})   # noqa: E731
    pins = {"CLK": Pin("CLK", "input", clock=True), "D": Pin("D", "input"),
            "Q": Pin("Q", "output", "IQ", timing=[group()])}
    if with_qn:
        pins["Q_N"] = Pin("Q_N", "output", "IQ_N", timing=[group()])
    return Cell("jp_dff", pins=pins, sequential="ff", ff=FF(("IQ", "IQ_N"), "CLK", "D"))


def test_toggle_pair_from_the_ff_group():
    """Q stores D, Q_N its complement (the ff group and the output functions), so the data states that
    leave each output low and high are swapped between them; a clock named by clocked_on is the pin."""
    m = _flop()
    assert clock_edges.clock_pin(m) == "CLK"
    assert clock_edges.toggle_pair(m, "Q", ["D"]) == ({"D": 0}, {"D": 1})
    assert clock_edges.toggle_pair(m, "Q_N", ["D"]) == ({"D": 1}, {"D": 0})
    m.ff = FF(("IQ", "IQ_N"), "!CLK", "D")
    assert clock_edges.clock_pin(m) == "CLK"


@pytest.mark.parametrize("timing_type", ["rising_edge", "falling_edge"])
def test_data_settled_around_every_clock_edge(timing_type):
    """The clock train starts at the edge type's inactive level; data change only between an acting edge
    and the next other edge, at least GAP_MIN after and before a clock edge's ramp."""
    header = kit.header(LIB, CORNER)
    p = clock_edges.ClockPoint(0, "Q", "CLK", timing_type, 0, 0, 5e-10, 1e-14, {"D": 0}, {"D": 1}, 1e-11,
                               clock_edges.GAP_MIN, 1e-11)
    s = clock_edges.schedule(header, p)
    clock = sorted([(a, s.ramp) for a in s.acting] + [(o, s.back) for o in s.other])
    gap = clock_edges.GAP_MIN - 1e-15          # rounding of the summed times
    for k, d in enumerate(s.data):
        assert s.acting[k] + s.ramp + gap <= d and d + s.data_ramp + gap <= s.other[k]
        assert all(d + s.data_ramp <= t0 - gap or d >= t0 + r + gap for t0, r in clock)
    vdd = header.vdd
    first = {"rising_edge": 0.0, "falling_edge": vdd}[timing_type]
    ctx = SimpleNamespace(header=header, cell="jp_dff", ports=SimpleNamespace(inputs=["CLK", "D"], outputs=["Q"]))
    pwl = clock_edges.KIND.stimulus(ctx, p).pwl
    assert pwl["CLK"][0] == (0.0, first)
    assert [v for _, v in pwl["D"]][::2] == [0.0, vdd, 0.0, vdd]      # lo, then hi, lo, hi at D1..D3


def _measured(**kw) -> pd.DataFrame:
    """One clock-train point as check.clock_edges measures it: both output edges seen on the acting
    edge at 300 ps (the tables' value), nothing on the other edge, unless kw says otherwise."""
    r = {"group": 0, "pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "i_slew": 0, "i_load": 0,
         "slew": 3e-11, "load": 3e-15, "delay_rise": 3e-10, "transition_rise": 3e-10, "delay_fall": 3e-10,
         "transition_fall": 3e-10}
    r.update(kw)
    return pd.DataFrame([{k: v for k, v in r.items() if v is not None}])


def _rows(timing_type="rising_edge", **kw) -> pd.DataFrame:
    m = _flop(timing_type, with_qn=False)
    groups = [{"pin": "Q", "related_pin": "CLK", "timing_sense": "non_unate", "timing_type": timing_type,
               "tables": m.pins["Q"].timing[0].tables, "points": {(0, 0): (3e-11, 3e-15)}}]
    return verify.clock_rows("jp_dff", groups, _measured(**kw))


def _verdict(rows) -> str:
    vs = verify.offgrid_verdicts(rows, CORNER, "rc", left=[], margin=0.05, halves=("offgrid",))
    return "FAIL" if any(not v.ok for v in vs) else "pass"


@pytest.mark.parametrize("case,kw,expected", [
    ("clock-acting-+4.9%-passes", {"delay_rise": 3e-10 / 1.049}, "pass"),
    ("clock-acting-+5.1%-fails", {"delay_rise": 3e-10 / 1.051}, "FAIL"),
    ("clock-acting--5.1%-fails", {"transition_fall": 3e-10 / 0.949}, "FAIL"),
    ("clock-acting-rise-not-seen-fails", {"delay_rise": None, "transition_rise": None,
                                          "why_rise": "the output stays low"}, "FAIL"),
    ("clock-other-edge-fall-fails", {"other_fall": True}, "FAIL"),
    ("clock-failed-run-fails", {"delay_rise": None, "transition_rise": None, "delay_fall": None,
                                "transition_fall": None, "failure": "jp_dff playback: not settled"}, "FAIL"),
])
def test_clock_rows_gate(case, kw, expected):
    """check.playback.clock_rows into the off-grid gate: an acting-edge error just inside / past 5%, an
    output edge the acting edge does not show, an output that moves on the other edge, a failed run."""
    assert _verdict(_rows(**kw)) == expected, case


def test_clock_rows_name_the_edge():
    """A move on the other edge is an error on that output edge's tables, on the clock's other edge."""
    rows = _rows(other_rise=True)
    bad = rows[~np.isfinite(rows.err_pct)]
    assert sorted(bad.table) == ["cell_rise", "rise_transition"] and set(bad.input_edge) == {"fall"}
    assert "rises on CLK falling, where a rising_edge group says it does not change" in bad.failure.iloc[0]
    assert set(rows[np.isfinite(rows.err_pct)].input_edge) == {"rise"}
    fall = _rows("falling_edge")
    assert set(fall.input_edge) == {"fall"} and np.isfinite(fall.err_pct).all()


# --- dfxtp_1 against ngspice --------------------------------------------------------------------

@pytest.fixture(scope="session")
def flop_build():
    """dfxtp_1 (rc, plain) through make (what `make` built is reused)."""
    return make_libs(LIB, CORNER, [FLOP], KINDS).build


def _lib(build, kind):
    return out_dir(build, LIB, CORNER, kind) / f"{FLOP}.lib"


def _play(build, lib, kind, work, **groups):
    return verify.check_library(lib, FLOP, netlist_path(FLOP, kind, build, LIB), LIB, CORNER, work, kind,
                                log=lambda m: None, **groups)


@pytest.fixture(scope="session")
def flop_offgrid(flop_build):
    """The playback of dfxtp_1's own file against its own netlist, per netlist kind, as `make offgrid`
    wrote it (check.playback.verify_cell: its edge groups and its setup and hold groups)."""
    make_libs(LIB, CORNER, [FLOP], KINDS)
    return {k: verify.read_offgrid([FLOP], LIB, CORNER, k, flop_build) for k in KINDS}


@pytest.mark.parametrize("kind", KINDS)
def test_flop_matches_spice_off_grid(flop_offgrid, gate, kind):
    """dfxtp_1's CLK->Q rising_edge tables, interpolated as OpenSTA does, against ngspice at off-grid
    (clock slew, load) points: every table's worst error within 5%, or within its GAPS.md row."""
    rows = flop_offgrid[kind]
    edge = rows[rows.timing_type == "rising_edge"]
    assert set(edge.table) == set(TABLES) and (edge.input_edge == "rise").all()
    held = rows[rows.timing_type != "rising_edge"]
    assert set(zip(held.timing_type, held.table)) == {(g, t) for g in ("setup_rising", "hold_rising")
                                                      for t in ("rise_constraint", "fall_constraint")}
    gate(verify.offgrid_verdicts(rows, CORNER, kind))


@pytest.mark.parametrize("kind", KINDS)
def test_flop_constraint_tables_on_their_own_index(flop_build, flop_offgrid, kind):
    """dfxtp_1's setup and hold tables as characterised (arcs.constraint.refine_tables): each on its own
    index, holding the corner's shipped points, at most AXIS_POINTS per axis; every probe of the
    refinement kept in the cell's points with its two push-outs; and the playback (check.setup_hold)
    judged each table at geometric midpoints of that table's own index, first and last interval among
    them (setup_hold.judged), never an index value nor a value its probes ran at on that axis."""
    model = read_models(_lib(flop_build, kind))[0]
    shipped = kit.shipped_cell(FLOP, LIB, CORNER)
    rows = flop_offgrid[kind]
    points = pd.read_csv(out_dir(flop_build, LIB, CORNER, kind) / f"{FLOP}.points.csv", low_memory=False)
    probes = points[(points.measurement == "constraint") & (points.role == "probe")]
    assert len(probes) and probes.push_minus.notna().all() and probes.push_plus.notna().all()
    groups = setup_hold.constraint_groups(model)
    assert sorted(tg.timing_type for _, tg in groups) == ["hold_rising", "setup_rising"]
    for pin, tg in groups:
        ship = next(t for t in shipped.pins[pin].timing if t.timing_type == tg.timing_type)
        for name, tab in tg.tables.items():
            what = f"{kind} {tg.timing_type} {name}"
            for ours, theirs in ((tab.index_1, ship.tables[name].index_1), (tab.index_2, ship.tables[name].index_2)):
                assert all(np.isclose(ours, x, rtol=1e-6, atol=0).any() for x in theirs), (what, ours, theirs)
                assert len(ours) <= constraint.AXIS_POINTS, what
            held = rows[(rows.timing_type == tg.timing_type) & (rows.table == name)]
            mine = probes[(probes.timing_type == tg.timing_type) & (probes.table == name)]
            for col, index, probe_col, axis_name in (("slew", tab.index_1, "slew", constraint.AXES[0]),
                                                    ("load", tab.index_2, "data_slew", constraint.AXES[1])):
                judged = setup_hold.judged(index, verify.midpoints, verify.spread)
                assert np.allclose(sorted(set(held[col])), judged, rtol=1e-6, atol=0), (what, col, judged)
                ran = mine[mine.probe.str.startswith(axis_name)][probe_col]
                seen = np.concatenate([np.asarray(index, float), ran.to_numpy(float)])
                assert not any(np.isclose(seen, v, rtol=1e-6, atol=0).any() for v in judged), (what, col)


def _edge_fault(build, work, edit, **groups):
    """The playback of a copy of dfxtp_1's rc file edited on the model (groups: which kinds of group
    to play back, check.playback.check_library's edges and held)."""
    lib = faults.edit_library(_lib(build, "rc"), work / "fault.lib", FLOP, edit)
    return _play(build, lib, "rc", work / "play", **groups)


def test_fault_playback_rising_edge_to_falling_edge(flop_build, flop_offgrid, gate, tmp_path):
    """dfxtp_1's CLK->Q group claiming falling_edge (tests/plant.py: flip_edge): caught on CLK->Q's four
    tables and nowhere else (the output moves on CLK rising, not on CLK falling); the same code with a
    no-op (the file read and written back) FAILs the same verdict."""
    good = flop_offgrid["rc"]
    expect = lambda rp, t: rp == "CLK" and t in TABLES      # noqa: E731
    rows = _edge_fault(flop_build, tmp_path / "fault", lambda m: faults.flip_edge(m, "CLK"), held=False)
    verdict = faults.fault_verdict("rising_edge_to_falling_edge (dfxtp_1)", good, rows, expect)
    blank = faults.fault_verdict("rising_edge_to_falling_edge (dfxtp_1), no-op", good,
                                 _edge_fault(flop_build, tmp_path / "noop", lambda m: m, held=False), expect)
    assert blank.status == "FAIL", f"a no-op fault passes the check: {blank.detail}"
    assert set(faults.caught(good, rows).table) == set(TABLES)
    gate([verdict])


def test_fault_playback_rise_fall_constraint_swapped(flop_build, flop_offgrid, gate, tmp_path):
    """dfxtp_1's setup_rising rise_constraint and fall_constraint swapped on D (tests/plant.py:
    swap_constraints, on a copy of the written file): the +-5 ps playback catches both tables of the
    setup group and nothing of the hold group or the clock-to-output tables; the no-op FAILs."""
    good = flop_offgrid["rc"]
    expect = lambda rp, t: rp == "CLK" and t in ("rise_constraint", "fall_constraint")      # noqa: E731
    rows = _edge_fault(flop_build, tmp_path / "fault", lambda m: faults.swap_constraints(m, "D", "setup_rising"),
                       edges=False)
    verdict = faults.fault_verdict("rise_fall_constraint_swapped (dfxtp_1 setup_rising)", good, rows, expect)
    blank = faults.fault_verdict("rise_fall_constraint_swapped (dfxtp_1 setup_rising), no-op", good,
                                 _edge_fault(flop_build, tmp_path / "noop", lambda m: m, edges=False), expect)
    assert blank.status == "FAIL", f"a no-op fault passes the check: {blank.detail}"
    hit = faults.caught(good, rows)
    assert set(zip(hit.timing_type, hit.table)) == {("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint")}
    gate([verdict])
