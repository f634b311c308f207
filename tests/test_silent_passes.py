"""Inputs that are missing or garbled never pass (issue 46, "silent passes"): each check below is given
a removed or garbled input and must stop with an error naming it, or judge it a FAIL.

References: the kit's shipped cells (kit.shipped_cell, read only) as the models compared, small
frames and Liberty text written here.
"""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin import cli, kit
from jaggedpin.check import chains, compare, playback, tools
from jaggedpin.check.verify import bench as vbench
from jaggedpin.check.verify import timing as vtiming
from jaggedpin.liberty import read
from jaggedpin.model import Cell, Pin, Table, TimingGroup, cell_to_dict
from jaggedpin.report import library
from jaggedpin.studies import corners

HD, TT, SS = "sky130_fd_sc_hd", "tt_025C_1v80", "ss_n40C_1v44"
ROOT = Path(__file__).resolve().parents[1]


# --- compare: every table, group and input pin the kit has ------------------------------------------

def _as_ours(cell: str) -> Cell:
    """The kit's cell, copied, standing for our model (compare only reads it)."""
    ours = copy.deepcopy(kit.shipped_cell(cell, HD, TT))
    ours.leakage_power = []     # the kit's `when`s of leakage name Q, not an input; we write no leakage (issue 34)
    return ours


def test_compare_whole_model_passes():
    for cell in (f"{HD}__a21oi_1", f"{HD}__dfxtp_1"):
        ours = _as_ours(cell)
        if ours.sequential:     # min_pulse_width: a type no kind writes (GAPS.md's notbuilt row), not asked of ours
            ours.pins["CLK"].timing = [t for t in ours.pins["CLK"].timing if t.timing_type != "min_pulse_width"]
        assert len(compare.point_errors(ours, kit.shipped_cell(cell, HD, TT)))


def test_compare_refuses_a_table_ours_lacks():
    cell = f"{HD}__a21oi_1"
    ours = _as_ours(cell)
    del ours.pins["Y"].timing[0].tables["fall_transition"]
    with pytest.raises(compare.CompareError, match=r"a21oi_1 A1->Y .*: the shipped group has fall_transition; ours does not"):
        compare.point_errors(ours, kit.shipped_cell(cell, HD, TT))


def test_compare_refuses_a_group_ours_lacks():
    cell = f"{HD}__a21oi_1"
    ours = _as_ours(cell)
    ours.pins["Y"].timing = [t for t in ours.pins["Y"].timing if t.related_pin != "B1"]
    with pytest.raises(compare.CompareError, match=r"a21oi_1 B1->Y combinational: the shipped library has this group"):
        compare.point_errors(ours, kit.shipped_cell(cell, HD, TT))
    # a flop whose setup group is gone: the same
    ff = f"{HD}__dfxtp_1"
    ours = _as_ours(ff)
    ours.pins["CLK"].timing = [t for t in ours.pins["CLK"].timing if t.timing_type != "min_pulse_width"]
    ours.pins["D"].timing = [t for t in ours.pins["D"].timing if t.timing_type != "setup_rising"]
    with pytest.raises(compare.CompareError, match=r"dfxtp_1 CLK->D setup_rising: the shipped library has this group"):
        compare.point_errors(ours, kit.shipped_cell(ff, HD, TT))


def test_compare_refuses_a_pin_or_capacitance_ours_lacks():
    cell = f"{HD}__a21oi_1"
    ours = _as_ours(cell)
    ours.pins["A2"].capacitance = None
    with pytest.raises(compare.CompareError, match="a21oi_1 A2: the shipped pin has capacitance; ours does not"):
        compare.point_errors(ours, kit.shipped_cell(cell, HD, TT))
    ours = _as_ours(cell)
    del ours.pins["A2"]
    ours.pins["Y"].timing = [t for t in ours.pins["Y"].timing if t.related_pin != "A2"]
    with pytest.raises(compare.CompareError, match="a21oi_1 A2: a shipped input pin our model lacks"):
        compare.point_errors(ours, kit.shipped_cell(cell, HD, TT))


# --- the Liberty reader: a template of an unknown kind --------------------------------------------

def test_reader_refuses_an_unknown_template(tmp_path):
    """The committed sample with its delay template's variables changed to a pair no kind has: the reader
    names the table and the template, where it used to drop the table."""
    sample = ROOT / "samples" / f"jaggedpin_{HD}__{TT}.lib"
    text = sample.read_text()
    assert "variable_1 : input_net_transition;" in text
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace("variable_1 : input_net_transition;", "variable_1 : input_voltage;"))
    with pytest.raises(read.LibertyError, match=r"table template '.*' has variables input_voltage, "
                                                r"total_output_net_capacitance, a kind this reader does not know"):
        read.read_library(bad)
    assert read.read_library(sample)[1]      # the untouched sample reads


# --- the verification stage's rows: a failed point, a table the file lacks, a point with no result ------

BENCH = SimpleNamespace(model=SimpleNamespace(name="c"))


def _tab():
    return Table("delay", [1e-11, 4e-11], [1e-15, 4e-15], [[1e-11, 2e-11], [3e-11, 4e-11]])


def _tg(sense, tables):
    return TimingGroup("A", sense, "combinational", tables=tables)


def _asks(tg, states=((True, "s0"), (False, "s0"))):
    return [{"group": tg, "pin": "Y", "run": (rising, key), "slew": 2e-11, "load": 2e-15, "i": 0, "j": 0,
             "rising": rising, "driven": None} for rising, key in states]


def _result(out_rising, delay=1.5e-11):
    return {"delay": delay, "transition": delay, "out_rising": out_rising}


ALL4 = {n: _tab() for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}


def test_playback_rows_of_a_good_point():
    tg = _tg("negative_unate", ALL4)
    out = vtiming.rows(BENCH, _asks(tg), {(True, "s0"): _result(False), (False, "s0"): _result(True)})
    assert len(out) == 4 and (out.failure == "").all() and np.isfinite(out.err_pct).all()


def test_playback_non_unate_point_whose_runs_all_failed_keeps_its_rows():
    """Every run of a non_unate point failed: each table of the group gets a row with the failure and an
    infinite error (it never leaves no row)."""
    tg = _tg("non_unate", ALL4)
    out = vtiming.rows(BENCH, _asks(tg), {(True, "s0"): {"failure": "c: no crossing"}, (False, "s0"): _result(True)})
    failed = out[out.input_edge == "rise"]
    assert sorted(failed.table) == ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert (failed.failure == "c: no crossing").all() and np.isinf(failed.err_pct).all()


def test_playback_table_the_file_lacks_is_a_failure():
    """A negative_unate group without cell_fall: the point's falling output has no table to read, a row
    with its failure and an infinite error (never passed over)."""
    tg = _tg("negative_unate", {k: v for k, v in ALL4.items() if k != "cell_fall"})
    out = vtiming.rows(BENCH, _asks(tg), {(True, "s0"): _result(False), (False, "s0"): _result(True)})
    miss = out[out.table == "cell_fall"]
    assert len(miss) == 1 and np.isinf(miss.err_pct.iloc[0])
    assert "the file has no cell_fall in the A->Y combinational group" in miss.failure.iloc[0]


def test_playback_point_with_no_run_row_is_an_error():
    tg = _tg("negative_unate", ALL4)
    with pytest.raises(vbench.VerifyError, match=r"c A->Y combinational: 1 asked point\(s\) left no result, first input falling"):
        vtiming.rows(BENCH, _asks(tg), {(True, "s0"): _result(False)})


# --- the counter's clock-to-Q: a Q edge without a path -------------------------------------------

def test_clock_to_q_edge_without_a_path_fails():
    """Two flops: dfa with rise and fall paths within the bound, dfb with rise paths only: dfb's fall is a
    NaN verdict that FAILs, naming the missing edge; dfa's both pass."""
    def row(port, edge, cell, ours, shipped):
        return tools.ClockToQRow(port, edge, "u", cell, edge, ours, shipped, ours, shipped)
    rows = [row("q0", "rise", "x__dfa", 100e-12, 101e-12), row("q0", "fall", "x__dfa", 90e-12, 91e-12),
            row("q1", "rise", "x__dfb", 100e-12, 101e-12)]
    vs = tools.clock_to_q_verdicts("t", rows, "rc", HD, TT, "counter4", left=[], margin=0.0)
    got = {(v.model.split("/")[-1], v.gate.split("/")[-1]): v for v in vs}
    assert set(got) == {("dfa", "rise"), ("dfa", "fall"), ("dfb", "rise"), ("dfb", "fall")}
    assert got[("dfa", "rise")].ok and got[("dfa", "fall")].ok and got[("dfb", "rise")].ok
    bad = got[("dfb", "fall")]
    assert not bad.ok and math.isnan(bad.figure) and "no path with a fall Q edge" in bad.detail


# --- the CI's gate fixture: nothing to judge is no pass ------------------------------------------

def test_gate_refuses_an_empty_set(gate):
    with pytest.raises(AssertionError, match="no verdict to judge"):
        gate([])


# --- the corners study: a cell missing at one corner is named, never skipped ------------------------

def _model_file(folder: Path, cell: str):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.json").write_text(json.dumps(cell_to_dict(Cell(cell))))
    (folder / f"{cell}.stats.json").write_text("{}")


def test_corner_cells_names_the_partial_ones(tmp_path):
    for c in (TT, SS):
        _model_file(tmp_path / "lib" / f"{HD}__{c}", f"{HD}__inv_1")
    _model_file(tmp_path / "lib" / f"{HD}__{TT}", f"{HD}__dfxbp_1")
    every, partial = corners.corner_cells(tmp_path, HD, (TT, SS))
    assert every == [f"{HD}__inv_1"] and partial == {f"{HD}__dfxbp_1": [SS]}
    (tmp_path / "lib" / f"{HD}__{SS}" / f"{HD}__inv_1.json").unlink()
    with pytest.raises(corners.MissingInput, match="no cell characterised at every corner"):
        corners.corner_cells(tmp_path, HD, (TT, SS))


# --- the chain generator: a model without its load limit ---------------------------------------------

def test_chain_generator_refuses_a_model_without_max_capacitance():
    tab = Table("delay", [1e-11, 1e-9], [1e-15, 1e-13], [[1e-11, 2e-11], [3e-11, 4e-11]])
    tables = {n: tab for n in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    inv = Cell("t__inv", pins={"A": Pin("A", "input", capacitance=2e-15),
                               "Y": Pin("Y", "output", "!A", timing=[TimingGroup("A", "negative_unate", tables=tables,
                                                                                  side_states=[{}])])})
    with pytest.raises(chains.ChainError, match="t__inv Y: no max_capacitance in its model"):
        chains.generate([inv], 2, 1, stages=(2, 2))


# --- extraction: a failure is recorded and fails, never echoed past ----------------------------------

def test_extract_failure_is_recorded_and_fails(tmp_path, monkeypatch):
    import jaggedpin.netlist as netlist
    monkeypatch.setenv("JAGGEDPIN_BUILD", str(tmp_path))     # cli.main sets it; restored after the test

    def broken(cell, outdir, lib):
        raise netlist.NetlistError(f"{cell}: Magic wrote no netlist")
    monkeypatch.setattr(netlist, "extract", broken)
    assert cli.main(["--build", str(tmp_path), "extract", "inv_1"]) != 0
    rec = tmp_path / "netlists" / HD / f"{HD}__inv_1.extract_all.error.json"
    assert json.loads(rec.read_text())["error"] == f"extraction: {HD}__inv_1: Magic wrote no netlist"
    assert library.extract_error(tmp_path, HD, f"{HD}__inv_1", "rc") == json.loads(rec.read_text())["error"]
    assert library.extract_error(tmp_path, HD, f"{HD}__inv_1", "plain") is None
    # the plain netlist alone needs no Magic: it is written, and its own record is absent
    assert cli.main(["--build", str(tmp_path), "extract", "inv_1", "--netlist", "plain"]) == 0
    assert (tmp_path / "netlists" / HD / f"{HD}__inv_1.plain.spice").is_file()


def test_makefile_has_no_failure_turned_into_a_message():
    text = (ROOT / "Makefile").read_text()
    assert "|| echo" not in text and "|| true" not in text


# --- a tool missing from PATH: one line naming it, never a pass -------------------------------------

@pytest.fixture
def no_tools(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    return tmp_path


def test_missing_sta(no_tools):
    with pytest.raises(tools.ToolError, match=r"sta \(OpenSTA\) is not on PATH"):
        tools.run_sta("exit\n", no_tools / "sta")


def test_missing_yosys(no_tools):
    (no_tools / "d.v").write_text("module t(input a, output y); assign y = ~a; endmodule\n")
    with pytest.raises(tools.ToolError, match="yosys is not on PATH"):
        tools.yosys_map(no_tools / "x.lib", no_tools / "d.v", "t", no_tools / "y")


def test_missing_ngspice(no_tools):
    from jaggedpin.sim import runner
    from jaggedpin.sim.runner import SimulationError
    with pytest.raises(SimulationError, match="ngspice not found on PATH"):
        runner.run("* nothing\n.end\n", no_tools / "sim", "t", ["p0"], "a test deck")


def test_missing_magic(no_tools):
    from jaggedpin import guards
    from jaggedpin.netlist import layout
    from jaggedpin.netlist.spicefile import NetlistError
    (no_tools / "m").mkdir()
    with pytest.raises(NetlistError, match="magic is not on PATH"):
        layout.run_magic(no_tools / "m", "x.tcl", guards.MAGIC_EXTRACT_S)


def test_effort_holdout_gate_refuses_no_fit():
    from jaggedpin.report import bounds
    from jaggedpin.studies.effort import gates
    with pytest.raises(bounds.GateError, match="no fit to judge"):
        gates.holdout_verdicts(pd.DataFrame(), HD, TT)


# --- each gate: its input removed, or garbled to NaN / an empty section: an error or a FAIL ---------

def _points(err):
    rows = []
    for table in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        rows.append({"corner": TT, "cell": f"{HD}__nand2_1", "pin": "Y", "related_pin": "A", "timing_sense":
                     "negative_unate", "timing_type": "combinational", "when": "", "table": table, "netlist": "rc",
                     "i_slew": 0, "i_load": 0, "slew": 1e-11, "load": 1e-15, "ours": 1e-11, "shipped": 1e-11,
                     "err_pct": err})
    rows.append({**rows[0], "pin": "A", "related_pin": "", "timing_sense": "", "timing_type": "", "table": "capacitance",
                 "ours": 2e-15, "shipped": 2e-15, "err_pct": err})
    return pd.DataFrame(rows)


def test_accuracy_gate_removed_or_garbled():
    from jaggedpin.report import accuracy, bounds
    good = accuracy.edge_verdicts(_points(1.0), left=[], margin=0.0)
    assert good and all(v.status == "pass" for v in good)
    with pytest.raises(bounds.GateError, match="no delay or transition point"):
        accuracy.edge_verdicts(_points(1.0).iloc[0:0], left=[], margin=0.0)
    bad = accuracy.edge_verdicts(_points(np.nan), left=[], margin=0.0)
    assert bad and all(v.status == "FAIL" for v in bad)


def test_pincap_gate_removed_or_garbled():
    from jaggedpin.report import accuracy, bounds
    assert all(v.status == "pass" for v in accuracy.pincap_verdicts(_points(1.0), left=[], margin=0.0))
    with pytest.raises(bounds.GateError, match="no input pin capacitance"):
        accuracy.pincap_verdicts(_points(1.0).iloc[:4], left=[], margin=0.0)
    assert all(v.status == "FAIL" for v in accuracy.pincap_verdicts(_points(np.nan), left=[], margin=0.0))


def _offgrid(err):
    return pd.DataFrame([{"cell": f"{HD}__nand2_1", "pin": "Y", "related_pin": "A", "timing_sense": "negative_unate",
                          "timing_type": "combinational", "table": "cell_rise", "input_edge": "fall", "slew": 2e-11,
                          "load": 2e-15, "liberty": 1e-11, "spice": 1e-11, "err_pct": err, "failure": ""}])


def test_offgrid_gate_removed_or_garbled():
    from jaggedpin.report import bounds
    assert all(v.status == "pass" for v in playback.offgrid_verdicts(_offgrid(1.0), TT, "rc", left=[], margin=0.0,
                                                                    halves=("offgrid",)))
    with pytest.raises(bounds.GateError, match="no playback row"):
        playback.offgrid_verdicts(_offgrid(1.0).iloc[0:0], TT, "rc", left=[], margin=0.0, halves=("offgrid",))
    assert all(v.status == "FAIL" for v in playback.offgrid_verdicts(_offgrid(np.nan), TT, "rc", left=[], margin=0.0,
                                                                    halves=("offgrid",)))


def test_chains_gate_removed_or_garbled():
    from jaggedpin.report import bounds
    rows = pd.DataFrame({"chain": [0, 0], "edge": ["rise", "fall"], "err_pct": [1.0, -0.5]})
    assert all(v.status == "pass" for v in chains.verdicts(rows, TT, HD, "t"))
    with pytest.raises(bounds.GateError, match="no chain to judge"):
        chains.verdicts(rows.iloc[0:0], TT, HD, "t")
    assert all(v.status == "FAIL" for v in chains.verdicts(rows.assign(err_pct=[np.nan, 1.0]), TT, HD, "t"))


def test_tool_gates_on_an_empty_report_section(tmp_path):
    """A Yosys log without its stat section counts no cells: a problem, never a pass; OpenSTA output with no
    path for a library of two timed cells: a problem."""
    y = tools.YosysResult({}, [], "no stat section here", tmp_path / "x.v")
    v = tools.yosys_gate("t", y, {"a"})
    assert v.status == "FAIL" and "stat counted no cells" in v.detail
    s = tools.StaResult([], [], "")
    v = tools.sta_gate("t", s, 2)
    assert v.status == "FAIL" and "2 of 2 cells with timing have no path" in v.detail
