"""The typed cell model, the Liberty reader and the one writer, and model-level faults.

References: the shipped hd tt Liberty text read here with regular expressions (not liberty-parser)
for the kit's power groups and leakage, cells built in the tests for the write -> read round trip,
OpenSTA reading what the writer wrote, and each planted fault's move worked out in its docstring.
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.check import compare, tools
from jaggedpin.liberty.read import read_library, unit_of
from jaggedpin.liberty.write import write_library
from jaggedpin.model import (Cell, LeakagePower, PgPin, Pin, PowerGroup, Table, TimingGroup, load, save,
                             table_kind)
from jaggedpin.model import function as fn

import plant as faults

INV = "sky130_fd_sc_hd__inv_1"


def _raw_cell(cell: str) -> str:
    text = kit.liberty_path().read_text()
    start = text.index(f'cell ("{cell}")')
    return text[start:text.index('cell ("', start + 10)]


def test_table_kinds_from_variables():
    assert table_kind(("input_net_transition", "total_output_net_capacitance")) == "delay"
    assert table_kind(("input_transition_time", "total_output_net_capacitance")) == "power"
    assert table_kind(("input_transition_time", None)) == "input_power"
    assert table_kind(("related_pin_transition", "constrained_pin_transition")) == "constraint"
    assert table_kind(("input_net_transition", "normalized_voltage")) is None
    with pytest.raises(ValueError):
        Table("nosuch", [1.0], [], [[1.0]])


def test_kit_inv_1_power_and_leakage_in_si():
    """inv_1 at tt, against the raw text: leakage per state (value x 1 nW), cell_leakage_power,
    rise_power of Y (values x V^2 pF = pJ, index_1 x 1 ns, index_2 x 1 pF), and the delay tables' kind."""
    raw = _raw_cell(INV)
    h = kit.header()
    c = kit.shipped_cell(INV)
    leak = {m.group(2): float(m.group(1)) for m in
            re.finditer(r'leakage_power \(\) \{\s*value : ([-0-9.]+);\s*when : "([^"]+)";', raw)}
    assert {lk.when: lk.value for lk in c.leakage_power} == pytest.approx({k: v * 1e-9 for k, v in leak.items()})
    assert c.cell_leakage_power == pytest.approx(float(re.search(r"cell_leakage_power : ([0-9.]+)", raw).group(1)) * 1e-9)
    pg = c.pins["Y"].internal_power
    assert len(pg) == 1 and pg[0].related_pin == "A"
    rp = pg[0].tables["rise_power"]
    assert rp.kind == "power"
    block = raw[raw.index("rise_power"):]
    first = float(re.search(r'values\("([-0-9.]+)', block).group(1))
    assert rp.values[0][0] == pytest.approx(first * 1e-12, rel=1e-12)
    assert unit_of("energy", h) == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert rp.index_1[0] == pytest.approx(0.01e-9, rel=1e-9, abs=0) and rp.index_2[0] == pytest.approx(0.0005e-12, rel=1e-9, abs=0)
    assert c.pins["Y"].timing[0].tables["cell_rise"].kind == "delay"
    assert c.pg_pins["VPWR"].pg_type == "primary_power" and c.pg_pins["VNB"].pg_type == "pwell"


def _every_group_cell() -> Cell:
    """A two-input cell with every group kind the model holds (SI values)."""
    idx1, idx2 = [10e-12, 100e-12, 1e-9], [1e-15, 10e-15]
    delay = Table("delay", idx1, idx2, [[11e-12, 21e-12], [31e-12, 41e-12], [51e-12, 61e-12]])
    tran = Table("delay", idx1, idx2, [[5e-12, 9e-12], [15e-12, 19e-12], [25e-12, 29e-12]])
    power = Table("power", idx1, idx2, [[1e-15, 2e-15], [3e-15, 4e-15], [5e-15, 6e-15]])
    ipower = Table("input_power", idx1, [], [[0.1e-15, 0.2e-15, 0.3e-15]])
    tg = TimingGroup("A", "negative_unate", "combinational", "B", "B == 1'b1",
                     {"cell_rise": delay, "rise_transition": tran, "cell_fall": delay, "fall_transition": tran})
    y = Pin("Y", "output", "!(A&B)", max_capacitance=10e-15, timing=[tg],
            internal_power=[PowerGroup("A", "B", None, {"rise_power": power, "fall_power": power})])
    a = Pin("A", "input", capacitance=2e-15, rise_capacitance=2.1e-15, fall_capacitance=1.9e-15, max_transition=1e-9,
            internal_power=[PowerGroup(None, "!B", None, {"rise_power": ipower, "fall_power": ipower})])
    b = Pin("B", "input", capacitance=2e-15, rise_capacitance=2e-15, fall_capacitance=2e-15, max_transition=1e-9)
    return Cell("jp_test_nand2", 4.5, {"VPWR": PgPin("primary_power", "VPWR"), "VGND": PgPin("primary_ground", "VGND"),
                                       "VPB": PgPin("nwell", "VPB"), "VNB": PgPin("pwell", "VNB")},
                {"A": a, "B": b, "Y": y}, [LeakagePower(1e-9, "A&B"), LeakagePower(2e-11, "!A&!B")], 5e-10)


def test_write_read_round_trip_every_group_kind(tmp_path):
    """What the writer writes, the reader reads back to the same model (7 significant digits)."""
    h = kit.header()
    cell = _every_group_cell()
    path = write_library([cell], h, tmp_path / "t.lib", "t")
    _, cells = read_library(path)
    back = cells[0]
    assert back.area == cell.area and back.cell_leakage_power == pytest.approx(cell.cell_leakage_power, rel=1e-6)
    assert [(x.when, x.value) for x in back.leakage_power] == [(x.when, pytest.approx(x.value, rel=1e-6))
                                                               for x in cell.leakage_power]
    for name in ("A", "B", "Y"):
        for attr in ("direction", "function"):
            assert getattr(back.pins[name], attr) == getattr(cell.pins[name], attr)
        for attr in ("capacitance", "rise_capacitance", "max_transition", "max_capacitance"):
            want = getattr(cell.pins[name], attr)
            got = getattr(back.pins[name], attr)
            assert got is None if want is None else got == pytest.approx(want, rel=1e-6)
    tg, tb = cell.pins["Y"].timing[0], back.pins["Y"].timing[0]
    assert (tb.related_pin, tb.timing_sense, tb.when, tb.sdf_cond) == (tg.related_pin, tg.timing_sense, tg.when, tg.sdf_cond)
    for pin in ("Y", "A"):
        for g0, g1 in zip(cell.pins[pin].internal_power, back.pins[pin].internal_power):
            assert (g1.related_pin, g1.when) == (g0.related_pin, g0.when)
            for k, t in g0.tables.items():
                assert g1.tables[k].kind == t.kind
                assert np.allclose(g1.tables[k].values, t.values, rtol=1e-6, atol=0)
                assert np.allclose(g1.tables[k].index_1, t.index_1, rtol=1e-6, atol=0)
    for k, t in tg.tables.items():
        assert np.allclose(tb.tables[k].values, t.values, rtol=1e-6, atol=0)


def test_opensta_reads_every_group_kind_without_warning(tmp_path):
    """OpenSTA reads that cell's file (delay, power and input power templates, leakage) silently."""
    path = write_library([_every_group_cell()], kit.header(), tmp_path / "t.lib", "t")
    out = tools.run_sta(f"read_liberty {path}\nputs [get_full_name [get_lib_cells t/jp_test_nand2]]\n", tmp_path)
    assert "jp_test_nand2" in out
    assert tools.problems(out) == []


def test_json_round_trip(tmp_path):
    cell = _every_group_cell()
    cell.pins["Y"].timing[0].side_states = [{"B": 1}]
    save(cell, tmp_path / "c.json")
    assert load(tmp_path / "c.json") == cell


def test_faults_on_any_table_kind():
    """swap_rise_fall exchanges cell_rise and cell_fall of one group; scale_table x1000 on an
    internal_power table shows as +99900% on that table only (1000 - 1)."""
    cell = _every_group_cell()
    cell.pins["Y"].timing[0].tables["cell_fall"] = Table("delay", [10e-12, 100e-12, 1e-9], [1e-15, 10e-15],
                                                         [[1e-12, 2e-12], [3e-12, 4e-12], [5e-12, 6e-12]])
    sw = faults.swap_rise_fall(cell, "A")
    assert sw.pins["Y"].timing[0].tables["cell_rise"] == cell.pins["Y"].timing[0].tables["cell_fall"]
    assert cell.pins["Y"].timing[0].tables["cell_rise"].values[0][0] == 11e-12      # the original is untouched
    bad = faults.scale_table(cell, "A", "rise_power", 1000.0, group="internal_power")
    err = compare.point_errors(bad, cell)
    hit = err[err.table == "rise_power"]
    assert len(hit) == 6 + 3 and np.allclose(hit[hit.pin == "Y"].err_pct, 99900.0)
    assert np.allclose(err[err.table != "rise_power"].err_pct, 0.0)
    with pytest.raises(faults.FaultError):
        faults.scale_table(cell, "B", "rise_power", 2.0, group="internal_power")


def test_compare_matches_when_groups_by_logic():
    """A `when` written another way ("B" vs "(B)") pairs with the same shipped group."""
    cell = _every_group_cell()
    other = _every_group_cell()
    other.pins["Y"].timing[0].when = "(B)"
    err = compare.point_errors(cell, other)
    assert len(err) and np.allclose(err.err_pct, 0.0)
    assert fn.same_function(["A", "B"], "B", "(B)")
