"""Tri-state cells: Z found in DC, `three_state` and `function` from the truth table, enable and
disable timing groups beside the data arc, read by OpenSTA.

References: the shipped Liberty of einvp_1 (function, three_state, the groups' related_pin,
timing_type and timing_sense; tables within the specification's bound, or the model left out of the
written libraries and listed in GAPS.md), OpenSTA reading
the file with no warning and timing a path through the enable arc, and truth tables written out here.
"""
from __future__ import annotations

import os
from dataclasses import replace

import pytest

from jaggedpin import kit
from jaggedpin.arcs import three_state
from jaggedpin.arcs.three_state import state_arcs
from jaggedpin.characterize.cell import characterize_cell
from jaggedpin.characterize.logic import logic
from jaggedpin.characterize.ports import cell_ports
from jaggedpin.characterize.runner import Context, Stats, simulate
from jaggedpin.check import compare, tools
from jaggedpin.check import playback as verify
from jaggedpin.model import function as fn
from jaggedpin.netlist import netlist_path
from jaggedpin.paths import out_dir
from jaggedpin.report import accuracy, bounds

CELL = "sky130_fd_sc_hd__einvp_1"


def test_state_arcs_from_a_written_table():
    """ebufn: Z = A when TE_B = 0, else Z.  TE_B enables on its falling edge (negative_unate) and
    disables on its rising edge (positive_unate), each under A=0 (drives 0) and A=1 (drives 1)."""
    ins = ["A", "TE_B"]
    table = {fn.state_key(s, ins): (fn.Z if s["TE_B"] else s["A"]) for s in fn.states(ins)}
    arcs = {(a.related_pin, a.mode): a for a in state_arcs(ins, "Z", table)}
    assert set(arcs) == {("TE_B", "enable"), ("TE_B", "disable")}
    assert arcs[("TE_B", "enable")].timing_sense == "negative_unate"
    assert arcs[("TE_B", "disable")].timing_sense == "positive_unate"
    assert sorted(zip([s["A"] for s in arcs[("TE_B", "enable")].side_states], arcs[("TE_B", "enable")].driven)) == [(0, 0), (1, 1)]
    assert [a.related_pin for a in fn.arcs_from_table(ins, "Z", table)] == ["A"]   # the data arc only
    assert fn.minimal_sop(ins, {k for k, v in table.items() if v == 1}, {k for k, v in table.items() if v == fn.Z}) == "A"


@pytest.fixture(scope="module")
def einvp(tmp_path_factory):
    build = tmp_path_factory.mktemp("tri")
    os.environ["JAGGEDPIN_BUILD"] = str(build)
    return build, characterize_cell(CELL, kind="rc", build=build, log=lambda m: None)


def test_function_three_state_and_groups_match_shipped(einvp):
    _, m = einvp
    ship = kit.shipped_cell(CELL)
    z = m.pins["Z"]
    assert fn.same_function(m.inputs, z.three_state, ship.pins["Z"].three_state)
    enabled = [s for s in fn.states(m.inputs) if not fn.eval_function(z.three_state, s)]
    assert all(fn.eval_function(z.function, s) == fn.eval_function(ship.pins["Z"].function, s) for s in enabled)
    ours = sorted((t.related_pin, t.timing_type, t.timing_sense) for t in z.timing if not t.when)
    theirs = sorted((t.related_pin, t.timing_type, t.timing_sense) for t in ship.pins["Z"].timing)
    assert ours == theirs
    assert all(m.pins[p].capacitance for p in m.inputs)


def test_against_shipped_tables(einvp, gate):
    """Per output edge, data and three-state groups together: the specification's bound (10% rc), or
    the model is left out of the written libraries (GAPS.md lists einvp_1 rc rise and fall)."""
    build, m = einvp
    gate(accuracy.edge_verdicts(accuracy.load_points([CELL], kit.DEFAULT_LIB, kit.DEFAULT_CORNER, ["rc"], build)))


def test_off_grid_playback_of_three_state_groups_not_run(einvp, gate, tmp_path):
    """offgrid-three-state-not-run-listed: check.playback refuses a three_state_enable group by name (its
    playback is not written yet), so einvp_1's off-grid gate cannot run: `not run` only because GAPS.md
    lists it (notrun/offgrid/...), a FAIL otherwise; never a pass or a skip."""
    build, m = einvp
    lib = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.lib"
    with pytest.raises(verify.PlaybackError, match="three_state") as e:
        verify.check_library(lib, CELL, netlist_path(CELL, "rc", build), kit.DEFAULT_LIB, kit.DEFAULT_CORNER,
                             tmp_path, "rc", log=lambda msg: None)
    gid = f"notrun/offgrid/{kit.DEFAULT_LIB}/{kit.DEFAULT_CORNER}/rc/einvp_1"
    v = bounds.judge_run(gid, "off-grid playback of einvp_1 rc", str(e.value))
    assert bounds.judge_run(gid, "x", str(e.value), rows=[]).status == "FAIL"
    gate([v])


def test_opensta_reads_it_and_times_the_enable_arc(einvp, tmp_path):
    build, m = einvp
    lib = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.lib"
    (tmp_path / "t.v").write_text(f"module t (a, te, z); input a, te; output z;\n"
                                  f"  {CELL} u (.A(a), .TE(te), .Z(z));\nendmodule\n")
    out = tools.run_sta(f"read_liberty {lib}\nread_verilog {tmp_path / 't.v'}\nlink_design t\n"
                        "set_input_transition 0.05 [all_inputs]\nset_load 0.005 [get_ports z]\n"
                        "report_checks -from [get_ports te] -unconstrained -digits 5\n", tmp_path)
    assert tools.problems(out) == []
    assert "data arrival time" in out and "u/Z" in out


def test_weakest_driver_settles_against_the_hold(tmp_path):
    """einvn_0, the weakest tri-state driver (about 11 kohm): function, three_state and groups as the
    shipped cell; its enable transients, which characterize halts at their far crossing, run whole at
    the grid's corners end within SETTLE of the rail with the output held by R_HOLD (at 1 Mohm it
    stopped 20 mV short of 1.8 V and the cell failed)."""
    cell = "sky130_fd_sc_hd__einvn_0"
    m = characterize_cell(cell, kind="plain", build=tmp_path, log=lambda msg: None)
    ship = kit.shipped_cell(cell)
    assert fn.same_function(m.inputs, m.pins["Z"].three_state, ship.pins["Z"].three_state)
    ours = sorted((t.related_pin, t.timing_type, t.timing_sense) for t in m.pins["Z"].timing if not t.when)
    assert ours == sorted((t.related_pin, t.timing_type, t.timing_sense) for t in ship.pins["Z"].timing)
    enable = [t for t in m.pins["Z"].timing if t.timing_type == "three_state_enable"]
    assert enable and all(v > 0 for t in enable for tab in t.tables.values() for row in tab.values for v in row)

    header, net = kit.header(), netlist_path(cell, "plain", tmp_path)
    cp = cell_ports(cell, net, header)
    ctx = Context(cp, header, net, "plain", tmp_path / "whole", lambda msg: None,
                  tables=logic(cp, header, net, "plain", tmp_path / "logic")["tables"], shipped=ship)
    specs = [s for s in three_state.KIND.plan(ctx).specs if s.mode == "enable" and s.grid == "liberty"]
    last_slew, last_load = max(s.i_slew for s in specs), max(s.i_load for s in specs)
    corners = [s for s in specs if s.i_slew in (0, last_slew) and s.i_load in (0, last_load)]
    three_state.KIND.prepare(ctx, corners, lambda ss, name: simulate(ctx, three_state.KIND, ss, name, Stats()))
    assert all(s.setting.stop_at_edge for s in corners)
    for s in corners:
        s.setting = replace(s.setting, stop_at_edge=False)
    res = simulate(ctx, three_state.KIND, corners, "whole", Stats())
    for s, plot in zip(corners, res.plots):
        got = three_state.KIND.measure(ctx, s, plot)       # raises MeasureError if not settled by tstop
        assert got["t_settle"] < plot["time"][-1], s.label(cell)
    assert len(corners) == 4 * len({(s.arc, s.state) for s in corners}) >= 8
