"""State-dependent timing: where side states move an arc's delay by more than 5%, one timing group per
state (`when`, `sdf_cond`) beside the default group (the slowest state).

References: OpenSTA itself (a library written in the test with known values shows which group it uses with
and without constant side inputs, for max and min analysis), our own bilinear interpolation of the
tables (check.playback.interpolate) against OpenSTA's arrival on a characterised a21oi_1, and the
direct ngspice sweep rows the tables come from.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.arcs.combinational import WHEN_SPREAD_PCT, state_spread_pct
from jaggedpin.check import tools
from jaggedpin.check.playback import interpolate
from jaggedpin.liberty.write import write_library
from jaggedpin.model import Cell, PgPin, Pin, Table, TimingGroup, load
from jaggedpin.model import function as fn
from jaggedpin.paths import out_dir

from conftest import make_libs

CELL = "sky130_fd_sc_hd__a21oi_1"


def _arrivals(script_tail: str, lib, verilog, tmp_path) -> list[float]:
    out = tools.run_sta(f"read_liberty {lib}\nread_verilog {verilog}\nlink_design t\n"
                        "set_input_transition 0.01 [all_inputs]\nset_load 0.001 [get_ports y]\n" + script_tail, tmp_path)
    assert tools.problems(out) == [], tools.problems(out)
    return [float(x) for x in re.findall(r"^\s*([-0-9.]+)\s+data arrival time", out, re.MULTILINE)]


def test_opensta_uses_the_state_group_under_constants(tmp_path):
    """The library's values: default 30 ps, states (A1,A2)=00: 10, 01: 20, 10: 30.  Without constants max
    analysis takes the default (30), min the fastest state (10); with A1=A2=0 both take 10, with
    A1=0, A2=1 max takes 20."""
    idx1, idx2 = [10e-12, 1e-9], [1e-15, 100e-15]

    def tab(v):
        return Table("delay", idx1, idx2, [[v, v], [v, v]])

    def tg(rp, v, when=None):
        return TimingGroup(rp, "negative_unate", "combinational", when, None,
                           {"cell_rise": tab(v), "rise_transition": tab(5e-12), "cell_fall": tab(v),
                            "fall_transition": tab(5e-12)})
    y = Pin("Y", "output", "!((A1&A2)|B1)", max_capacitance=100e-15,
            timing=[tg("A1", 50e-12), tg("A2", 50e-12), tg("B1", 30e-12), tg("B1", 10e-12, "!A1&!A2"),
                    tg("B1", 20e-12, "!A1&A2"), tg("B1", 30e-12, "A1&!A2")])
    pins = {p: Pin(p, "input", capacitance=1e-15, rise_capacitance=1e-15, fall_capacitance=1e-15, max_transition=1e-9)
            for p in ("A1", "A2", "B1")}
    pins["Y"] = y
    lib = write_library([Cell("t_a21oi", 5.0, {"VPWR": PgPin("primary_power", "VPWR"),
                                               "VGND": PgPin("primary_ground", "VGND")}, pins)],
                        kit.header(), tmp_path / "t.lib", "t")
    v = tmp_path / "t.v"
    v.write_text("module t (a1, a2, b1, y); input a1, a2, b1; output y;\n"
                 "  t_a21oi u (.A1(a1), .A2(a2), .B1(b1), .Y(y));\nendmodule\n")
    rep = "report_checks -from [get_ports b1] -unconstrained -digits 4 {}\n"
    got = _arrivals(rep.format("") + rep.format("-path_delay min") +
                    "set_case_analysis 0 [get_ports a1]\nset_case_analysis 0 [get_ports a2]\n" +
                    rep.format("") + rep.format("-path_delay min") +
                    "set_case_analysis 1 [get_ports a2]\n" + rep.format(""), lib, v, tmp_path)
    assert got == pytest.approx([0.030, 0.010, 0.010, 0.010, 0.020], abs=1e-6)


@pytest.fixture(scope="module")
def a21oi():
    """a21oi_1 rc, a cell of `make`'s sample: reused from the build folder when make made it."""
    made = make_libs(kit.DEFAULT_LIB, kit.DEFAULT_CORNER, [CELL], ("rc",))
    return made.build, load(out_dir(made.build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.json")


def test_b1_gets_a_group_per_state(a21oi, summary):
    """a21oi_1 B1->Y: three sensitising states (A1,A2 not both 1), spread over 5%: a default group
    and three `when` groups with sdf_cond; the default is, point by point, the slowest state."""
    build, m = a21oi
    groups = [t for t in m.pins["Y"].timing if t.related_pin == "B1"]
    default = [t for t in groups if not t.when]
    states = [t for t in groups if t.when]
    assert len(default) == 1 and len(states) == 3
    ins = m.inputs
    assert {fn.when_expr(t.side_states[0], ins) for t in states} == {t.when for t in states}
    assert all(t.sdf_cond == fn.sdf_cond(t.side_states[0], ins) for t in states)
    rows = __import__("pandas").read_csv(out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.points.csv")
    arc = rows[(rows.related_pin == "B1") & (rows.grid == "liberty")]
    spread = state_spread_pct(arc)
    summary("a21oi_1 B1 side-state spread (median over grid)", f"{spread:.1f}%", f"> {WHEN_SPREAD_PCT:g}% -> when groups",
            spread > WHEN_SPREAD_PCT)
    assert spread > WHEN_SPREAD_PCT
    for name in ("cell_rise", "cell_fall"):
        worst = np.maximum.reduce([np.array(t.tables[name].values) for t in states])
        assert np.array_equal(np.array(default[0].tables[name].values), worst)


def test_opensta_picks_the_state_of_constant_side_inputs(a21oi, tmp_path):
    """With A1=A2=0 held constant, OpenSTA's B1->Y rise arrival is that state's cell_rise at the
    path's slew and load (our interpolation), below the default's; min analysis with free side
    inputs takes the fastest state."""
    build, m = a21oi
    lib = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.lib"
    v = tmp_path / "t.v"
    v.write_text(f"module t (a1, a2, b1, y); input a1, a2, b1; output y;\n"
                 f"  {CELL} u (.A1(a1), .A2(a2), .B1(b1), .Y(y));\nendmodule\n")
    groups = {t.when: t for t in m.pins["Y"].timing if t.related_pin == "B1"}
    slew, load = 0.01e-9, 0.001e-12

    def at(t):
        tab = t.tables["cell_rise"]
        return interpolate(tab.index_1, tab.index_2, tab.values, slew, load)
    rep = "report_checks -fall_from [get_ports b1] -unconstrained -digits 6 {}\n"   # b1 falls -> Y rises
    got = _arrivals(rep.format("-path_delay min") + "set_case_analysis 0 [get_ports a1]\n"
                    "set_case_analysis 0 [get_ports a2]\n" + rep.format(""), lib, v, tmp_path)
    state = groups["(!A1&!A2)"]
    assert got[1] * 1e-9 == pytest.approx(at(state), rel=1e-4, abs=1e-15)
    assert at(state) < at(groups[None])
    assert got[0] * 1e-9 == pytest.approx(min(at(t) for w, t in groups.items() if w), rel=1e-4, abs=1e-15)
