"""The verification stage (check.verify): its own measurement on analytic waveforms, its stimulus from
a header's thresholds, its point rule, and the planted faults of issue 22 on built cells.

References: waveforms written here with known crossings (linear ramps, a glitch, an RC edge); the
header arithmetic of Liberty's slew_derate_from_library written out; for the faults, the same stage
on the unchanged file (every group the fault leaves alone passes as it did; the group it hits fails).
"""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from conftest import make_libs
from jaggedpin import kit
from jaggedpin.check.verify import bench as vbench
from jaggedpin.check.verify import cell as vcell
from jaggedpin.check.verify import entries, points, timing, wave
from jaggedpin.liberty import write as lw
from jaggedpin.liberty.read import read_library
from jaggedpin.model import Table
from jaggedpin.netlist import netlist_path

LIB, CORNER = kit.DEFAULT_LIB, kit.DEFAULT_CORNER
WHEN_CELL = f"{LIB}__a21oi_1"      # B1->Y has `when` groups (its side states move it by more than 5%)
TRI_CELL = f"{LIB}__einvp_1"       # three_state_enable and _disable groups on TE


# --- measurement on analytic waveforms ------------------------------------------------------------

def test_crossing_of_a_linear_ramp_is_exact():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])          # 0 -> 1.8 V between 1 and 3 s
    assert wave.last_crossing(t, v, 0.9, True) == pytest.approx(2.0)
    assert wave.last_crossing(t, v, 0.36, True) == pytest.approx(1.4)
    with pytest.raises(wave.WaveError, match="falling crossing of 0.9 V"):
        wave.last_crossing(t, v, 0.9, False)


def test_the_settled_crossing_not_a_glitch():
    """An output that crosses, comes back and crosses again: the edge is the last crossing."""
    t = np.arange(7.0)
    v = np.array([0.0, 1.0, 0.2, 0.2, 1.8, 1.8, 1.8])
    assert wave.crossings(t, v, 0.9, True).tolist() == pytest.approx([0.9, 3.4375])
    assert wave.last_crossing(t, v, 0.9, True) == pytest.approx(3.4375)


def test_transition_divides_by_the_derate_and_delay_takes_each_level():
    t = np.linspace(0, 10e-9, 100001)
    vin = np.clip((t - 1e-9) / 2e-9, 0, 1) * 1.8            # 0-100% in 2 ns from 1 ns
    vout = 1.8 * np.exp(-np.clip(t - 2e-9, 0, None) / 1e-9)  # an RC fall from 1.8 V at 2 ns, tau 1 ns
    # 80% -> 20% of an exponential: tau ln 4; derate 0.5 halves the time into the table's value
    assert wave.transition(t, vout, 0.36, 1.44, False, 1.0) == pytest.approx(1e-9 * np.log(4), rel=1e-4)
    assert wave.transition(t, vout, 0.36, 1.44, False, 0.5) == pytest.approx(2e-9 * np.log(4), rel=1e-4)
    d = wave.delay(t, vin, vout, 0.9, True, 0.9, False)
    assert d == pytest.approx(2e-9 + 1e-9 * np.log(2) - 2e-9, rel=1e-4)     # 50% out at 2 + ln2; in at 2 ns


def test_fall_time_of_a_current_and_steps_across():
    t = np.linspace(0, 1, 11)
    i = -np.array([1, 1, 1, 0.8, 0.5, 0.2, 0.1, 0.05, 0, 0, 0], float)
    assert wave.fall_time(t, i, 0.1, 0.0) == pytest.approx(0.6)
    with pytest.raises(wave.WaveError):
        wave.fall_time(t, np.zeros(11), 0.1, 0.0)
    assert wave.steps_across(np.array([0, 1, 2, 4, 8.0]), 1.5, 3.0) == pytest.approx(1.5 / 2)


def test_ramp_from_the_file_s_own_header():
    """10%-90% thresholds and slew_derate_from_library 0.5: a table transition of 1 ns is 0.5 ns between
    the thresholds, so the full ramp is 0.5 / 0.8 ns; the levels are the file's pin voltage times them."""
    h = replace(kit.header(), slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                slew_derate_from_library=0.5, input_threshold_pct_rise=40.0)
    c = vbench.Conditions(h, {"VPWR": 1.5}, {"A": 1.5})
    assert c.ramp("A", 1e-9, True) == pytest.approx(0.625e-9)
    assert c.slew_levels("A", True) == pytest.approx((0.15, 1.35))
    assert c.in_level("A", True) == pytest.approx(0.6)


def test_points_off_the_grid_and_on_it():
    t = Table("delay", [0.01e-9, 0.1e-9, 0.5e-9, 1.5e-9], [1e-15, 5e-15, 20e-15, 80e-15, 200e-15, 400e-15],
              [[1.0] * 6] * 4)
    off = points.offgrid(t)
    slews = sorted({p[2] for p in off})
    loads = sorted({p[3] for p in off})
    assert not set(slews) & set(t.index_1) and not set(loads) & set(t.index_2)
    assert slews[-1] > t.index_1[-2] and loads[-1] > t.index_2[-2]          # one in each last interval
    assert len(off) == 3 * 5
    on = points.ongrid(t)
    assert {(i, j) for i, j, _, _ in on} == {(0, 0), (0, 5), (3, 0), (3, 5), (2, 3)}


# --- the stage on built cells: the planted faults of issue 22 ------------------------------------

@pytest.fixture(scope="module")
def built():
    return make_libs(LIB, CORNER, [WHEN_CELL, TRI_CELL], kinds=("rc",))


def _bench(build, cell, lib_file, work):
    return vcell.bench_for(lib_file, cell, netlist_path(cell, "rc", build, LIB), "rc", CORNER, work, build)


def _worst(rows: pd.DataFrame) -> pd.Series:
    """The worst |error| per group and table (when included)."""
    r = rows.assign(abs_err=rows.err_pct.abs().fillna(np.inf), when=rows["when"].fillna(""))
    return r.groupby(["related_pin", "pin", "timing_type", "timing_sense", "when", "table"])["abs_err"].max()


def _copy(build, cell, tmp_path, edit, name):
    lib_file = build / "lib" / f"{LIB}__{CORNER}" / f"{cell}.lib"
    header, models = read_library(lib_file)
    model = next(m for m in models if m.name == cell)
    return lw.write_library([edit(model)], header, tmp_path / f"{name}.lib")


def _groups(model, pin, pred):
    return [tg for tg in model.pins[pin].timing if pred(tg)]


@pytest.fixture(scope="module")
def when_original(built, tmp_path_factory):
    work = tmp_path_factory.mktemp("orig")
    lib_file = built.build / "lib" / f"{LIB}__{CORNER}" / f"{WHEN_CELL}.lib"
    b = _bench(built.build, WHEN_CELL, lib_file, work)
    return _worst(timing.check(b, on_grid=True))


def _fault_run(built, tmp_path, edit, name, cell=WHEN_CELL):
    copy = _copy(built.build, cell, tmp_path, edit, name)
    b = _bench(built.build, cell, copy, tmp_path / name)
    rows = timing.check(b, on_grid=True)
    return b, rows, _worst(rows)


def _caught_only(worst: pd.Series, original: pd.Series, hit) -> None:
    """The groups `hit` (a predicate on the index tuple) fail (> 5%); every other group passes, within
    0.2 points of the unchanged file's figure (a run shared by two groups takes its window and step from
    the first group's claim, so an edited group can move another's figure by the step's error)."""
    hit_keys = [k for k in worst.index if hit(k)]
    assert hit_keys and all(worst[k] > 5.0 for k in hit_keys if worst[k] == worst[hit_keys].max()), worst[hit_keys]
    assert worst[hit_keys].max() > 5.0
    rest = [k for k in worst.index if not hit(k)]
    assert all(worst[k] <= 5.0 for k in rest), worst[rest][worst[rest] > 5.0]
    assert all(abs(worst[k] - original[k]) < 0.2 for k in rest if k in original.index), (worst[rest], original)


def test_fault_verify_table_x2(built, when_original, tmp_path):
    """One table x2 (A1->Y cell_rise): that table fails, nothing else moves."""
    def edit(m):
        tg = _groups(m, "Y", lambda t: t.related_pin == "A1")[0]
        t = tg.tables["cell_rise"]
        tg.tables["cell_rise"] = replace(t, values=(np.asarray(t.values) * 2).tolist())
        return m
    _, _, worst = _fault_run(built, tmp_path, edit, "x2")
    _caught_only(worst, when_original, lambda k: k[0] == "A1" and k[5] == "cell_rise")


def test_fault_verify_cell_rise_fall_swapped(built, when_original, tmp_path):
    def edit(m):
        tg = _groups(m, "Y", lambda t: t.related_pin == "A2")[0]
        tg.tables["cell_rise"], tg.tables["cell_fall"] = tg.tables["cell_fall"], tg.tables["cell_rise"]
        return m
    _, _, worst = _fault_run(built, tmp_path, edit, "swap")
    _caught_only(worst, when_original, lambda k: k[0] == "A2" and k[5] in ("cell_rise", "cell_fall"))


def test_fault_verify_timing_sense_flipped(built, when_original, tmp_path):
    """A1->Y said positive_unate: the edges ngspice shows are not the file's (infinite error on the group),
    and the timing_sense entry of that group disagrees."""
    def edit(m):
        tg = _groups(m, "Y", lambda t: t.related_pin == "A1")[0]
        tg.timing_sense = "positive_unate"
        return m
    b, rows, worst = _fault_run(built, tmp_path, edit, "sense")
    hit = [k for k in worst.index if k[0] == "A1"]
    assert hit and all(k[3] == "positive_unate" and np.isinf(worst[k]) for k in hit)
    assert all(worst[k] <= 5.0 for k in worst.index if k[0] != "A1")
    ent = pd.DataFrame(entries.group_rows(b, entries.dc_table(b, {"sessions": 0, "seconds": 0.0}), rows))
    bad = ent[ent.figure > 0]
    assert set(zip(bad.entry, bad.related_pin)) == {("timing_sense", "A1")}, bad


def test_fault_verify_default_group_fastest_state(built, when_original, tmp_path):
    """The B1->Y default group given the tables of its fastest state's `when` group (min for max): the
    default group fails against the slowest state; the `when` groups pass as before."""
    def edit(m):
        groups = _groups(m, "Y", lambda t: t.related_pin == "B1")
        default = next(t for t in groups if not t.when)
        whens = [t for t in groups if t.when]
        fastest = min(whens, key=lambda t: float(np.mean(t.tables["cell_fall"].values)))
        default.tables = dict(fastest.tables)
        return m
    _, _, worst = _fault_run(built, tmp_path, edit, "fastest")
    _caught_only(worst, when_original, lambda k: k[0] == "B1" and k[4] == "")


def test_default_group_holds_the_slowest_state_unequal_both_orders(built, tmp_path):
    """minmax: at a point the default group's ngspice value is the largest of its states' (two states
    with unequal delays, taken in both orders)."""
    lib_file = built.build / "lib" / f"{LIB}__{CORNER}" / f"{WHEN_CELL}.lib"
    b = _bench(built.build, WHEN_CELL, lib_file, tmp_path / "mm")
    runs, asks = timing.plan(b, [0], [0], on_grid=False)
    default = [a for a in asks if a["group"].related_pin == "B1" and not a["group"].when and a["rising"]]
    res = timing.run_all(b, [r for r in runs if r.key in {a["run"] for a in default}], "mm", {"sessions": 0, "seconds": 0.0})
    vals = sorted({res[a["run"]]["delay"] for a in default})
    assert len(vals) >= 2 and vals[0] < vals[-1]
    for order in (default, default[::-1]):
        rows = timing.rows(b, order, res)
        fall = rows[(rows.table == "cell_fall")]
        assert fall.spice.iloc[0] == pytest.approx(vals[-1])


@pytest.fixture(scope="module")
def tri_original(built, tmp_path_factory):
    work = tmp_path_factory.mktemp("tri")
    lib_file = built.build / "lib" / f"{LIB}__{CORNER}" / f"{TRI_CELL}.lib"
    b = _bench(built.build, TRI_CELL, lib_file, work)
    rows = timing.check(b, on_grid=True)
    return b, rows, _worst(rows)


def test_three_state_groups_against_ngspice(tri_original):
    """einvp_1's enable and disable groups run (no refusal), each table with its rows and no failure."""
    _, rows, worst = tri_original
    assert {"three_state_enable", "three_state_disable"} <= set(rows.timing_type)
    assert (rows.failure.fillna("") == "").all(), rows.failure.tolist()
    assert not rows[rows.timing_type == "three_state_disable"].table.str.endswith("transition").any()


def test_fault_verify_three_state_enable_disable_swapped(built, tri_original, tmp_path):
    """TE's enable and disable groups given each other's timing_type: both fail (the edge each names
    does the other thing: no crossing where the file says one), and the timing_type entries disagree."""
    def edit(m):
        for tg in m.pins["Z"].timing:
            if tg.timing_type in timing.THREE_STATE:
                tg.timing_type = ("three_state_disable" if tg.timing_type == "three_state_enable"
                                  else "three_state_enable")
        return m
    b, rows, worst = _fault_run(built, tmp_path, edit, "tri_swap", cell=TRI_CELL)
    hit = [k for k in worst.index if k[2] in timing.THREE_STATE]
    assert hit and all(worst[k] > 5.0 for k in hit), worst
    assert all(worst[k] <= 5.0 for k in worst.index if k[2] not in timing.THREE_STATE)
    ent = pd.DataFrame(entries.group_rows(b, entries.dc_table(b, {"sessions": 0, "seconds": 0.0}), rows))
    bad = ent[(ent.figure > 0) & (ent.entry == "timing_type")]
    assert set(bad.related_pin) == {"TE"} and len(bad) >= 2, ent


def test_entries_of_the_unchanged_files_agree(built, tri_original, tmp_path):
    """Every entry of einvp_1 and a21oi_1 (function, three_state, timing_sense, timing_type, limits in
    range) agrees; the DC table finds Z where three_state says."""
    b, rows, _ = tri_original
    ent = entries.check(b, rows)
    assert {"function", "three_state", "timing_sense", "timing_type", "max_capacitance", "max_transition"} <= set(ent.entry)
    assert (ent[ent.entry != "max_transition_ngspice"].figure == 0).all(), ent[ent.figure > 0]
    assert (ent[ent.entry == "max_transition_ngspice"].figure <= entries.LIMIT_PCT).all()


def test_entries_catch_a_wrong_function(built, tmp_path):
    """a21oi_1's function with one of its two terms dropped: the function entry disagrees."""
    def edit(m):
        m.pins["Y"].function = "(!A1&!B1)"     # drops the (!A2&!B1) term: A1=1, A2=0, B1=0 gives 1 in ngspice
        return m
    copy = _copy(built.build, WHEN_CELL, tmp_path, edit, "fn")
    b = _bench(built.build, WHEN_CELL, copy, tmp_path / "fn")
    rows = entries.function_rows(b, entries.dc_table(b, {"sessions": 0, "seconds": 0.0}))
    f = next(r for r in rows if r["entry"] == "function")
    assert f["figure"] > 0, f


def test_limit_outside_its_tables_fails():
    """A max_capacitance 1% past the last load of its tables is outside (figure 1%); at the last load, in."""
    r = entries.range_row("c", "Y", "max_capacitance", 1.01 * 100e-15, [1e-15, 100e-15], "load")
    assert r["figure"] == pytest.approx(1.0 / 0.99)
    assert entries.range_row("c", "Y", "max_capacitance", 100e-15, [1e-15, 100e-15], "load")["figure"] == 0
    assert entries.range_row("c", "Y", "max_capacitance", 0.5e-15, [1e-15, 100e-15], "load")["figure"] > 0


# --- pin capacitance by delay equivalence (reported, not a gate: GAPS.md's notbuilt row) ------------

def test_capacitance_of_equal_delay_on_a_line_both_sides():
    """Delay a + b C through the twins at C/2 and C: the capacitance whose delay is the pin's, whether
    the pin's delay lies below the file's or above it, and none where the delay does not grow with C."""
    from jaggedpin.check.verify import pincap
    a, b, c = 5e-12, 4e3, 2e-15

    def d(x):
        return a + b * x
    assert pincap.c_equivalent(c, d(c), d(c / 2), d(1.5e-15)) == pytest.approx(1.5e-15, rel=1e-9)
    assert pincap.c_equivalent(c, d(c), d(c / 2), d(3.1e-15)) == pytest.approx(3.1e-15, rel=1e-9)
    assert np.isnan(pincap.c_equivalent(c, d(c / 2), d(c), d(c)))


def test_driver_port_that_is_no_pg_pin_is_named():
    drv = vbench.Driver("drv", Path("drv.spice"), ["A", "VPWR", "KAPWR", "Y"], "A", "Y")
    with pytest.raises(vbench.VerifyError, match="port KAPWR"):
        drv.instances("B", "p_b", {"VPWR": 1.8, "VGND": 0.0}, (1e-15,))
    with pytest.raises(vbench.VerifyError, match="port KAPWR"):      # nor in the voltage_map
        drv.instances("B", "p_b", {"VPWR": 1.8, "VGND": 0.0}, (1e-15,), {"VPWR": 1.8, "VNB": 0.0})


def test_driver_port_the_cell_lacks_gets_a_source_of_its_own_from_the_voltage_map():
    """A cell under test without VNB (an isowell tap cell's pins: LOWLVPWR, VGND, VPB, VPWR): the driver's
    VNB goes to node drv_vnb at the voltage_map's VNB (0 V), its VPB and VGND to the cell's own nodes."""
    drv = vbench.Driver("drv", Path("drv.spice"), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], "A", "Y")
    cell = {"LOWLVPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VPWR": 1.8}
    vmap = {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8, "LOWLVPWR": 1.8}
    assert drv.own_supplies(cell, vmap) == {"VNB": 0.0}
    text = drv.instances("B", "p_b", cell, (1e-15,), vmap)
    assert text.splitlines()[0] == "xdrv_b d_b vgnd drv_vnb vpb vpwr p_b drv"
    assert drv.own_supplies({**cell, "VNB": 0.0}, vmap) == {}


@pytest.fixture(scope="module")
def pincap_original(built, tmp_path_factory):
    from jaggedpin.check.verify import pincap
    lib_file = built.build / "lib" / f"{LIB}__{CORNER}" / f"{WHEN_CELL}.lib"
    return pincap.check(_bench(built.build, WHEN_CELL, lib_file, tmp_path_factory.mktemp("pincap")))


def test_pincap_rows_of_the_unchanged_file(pincap_original):
    """Every input pin, both edges, each run to the end; the driver is the library's inv_1; the delay into
    the pin is a driver's (tens of ps), and the file's value within 25% of the capacitance of equal delay."""
    df = pincap_original
    assert sorted(zip(df.pin, df.edge)) == sorted((p, e) for p in ("A1", "A2", "B1") for e in ("rise", "fall"))
    assert (df.failure == "").all() and (df.driver == f"{LIB}__inv_1").all()
    assert df.d_pin.between(5e-12, 100e-12).all(), df.d_pin
    assert (abs(df.c_file / df.c_eq - 1) < 0.25).all(), df[["pin", "edge", "c_file", "c_eq"]]
    assert np.isfinite(df.kit_err_pct).all()


def test_pincap_figure_moves_with_one_pin_capacitance_x2(built, pincap_original, tmp_path):
    """A1's capacitances x2 in a copy: A1's figure rises by more than 40 points on both edges, and the
    capacitance of equal delay (ngspice's side) and every other pin's figure stay where they were."""
    from jaggedpin.check.verify import pincap

    def edit(m):
        pin = m.pins["A1"]
        m.pins["A1"] = replace(pin, capacitance=2 * pin.capacitance, rise_capacitance=2 * pin.rise_capacitance,
                               fall_capacitance=2 * pin.fall_capacitance)
        return m
    copy = _copy(built.build, WHEN_CELL, tmp_path, edit, "a1_x2")
    df = pincap.check(_bench(built.build, WHEN_CELL, copy, tmp_path / "a1_x2"))
    m = df.merge(pincap_original, on=["pin", "edge"], suffixes=("", "_0"))
    hit = m.pin == "A1"
    assert (m.err_pct[hit] - m.err_pct_0[hit] > 40).all(), m[["pin", "edge", "err_pct", "err_pct_0"]]
    assert (abs(m.err_pct[~hit] - m.err_pct_0[~hit]) < 0.1).all()
    assert (abs(m.c_eq / m.c_eq_0 - 1) < 0.01).all()
