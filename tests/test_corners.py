"""Corners and twins studies: the hdll stand-in, the kit's same-PMOS consistency per corner, and
the variant headers.  The core they rest on (grids, compare, accuracy) is in test_grids_compare.py.

References: the kit's shipped Liberty files and netlists, textbook logical effort, and the figures
of the committed reports/causes.md (section 1) for the shipped slopes at tt.
"""
from __future__ import annotations

import pytest

from jaggedpin import kit
from jaggedpin.studies import corners, effort, twins

HD, HDLL = "sky130_fd_sc_hd", "sky130_fd_sc_hdll"
TT, SS, FF = "tt_025C_1v80", "ss_n40C_1v44", "ff_100C_1v95"


def test_hdll_stand_in_is_needed_and_exists():
    """hdll ships no a2111oi (nor o2111ai), and does ship a211oi_1: the kit's own Liberty says so."""
    names = set(kit.shipped_cell_names(HDLL, TT))
    assert not [n for n in names if "a2111oi" in n or "o2111ai" in n]
    assert f"{HDLL}__a211oi_1" in names and f"{HD}__a2111oi_0" in kit.shipped_cell_names(HD, TT)
    with pytest.raises(kit.KitError, match="a2111oi_0"):
        kit.shipped_cell(f"{HDLL}__a2111oi_0", HDLL, TT)
    assert kit.twin_of("a2111oi_0", HDLL) == "a211oi_1"
    assert kit.twin_of(f"{HD}__nand4_1", HDLL) == "nand4_1"
    assert kit.twin_of("a2111oi_0", HD) == "a2111oi_0"
    assert twins.STAND_IN_PAIR[:2] == kit.STAND_IN


def test_textbook_a211oi():
    """a211oi sized for unit drive: pull-down A1-A2 (2,2) || B1 || C1 (1); pull-up three in series (6 each).
    g(A1) = (2 + 6)/3, g(B1) = (1 + 6)/3, p = (2 + 1 + 1 + 6)/3 (from that sizing)."""
    g, p, _ = effort.textbook(f"{HDLL}__a211oi_1", "A1")
    assert (g, p) == pytest.approx((8 / 3, 10 / 3))
    g, p, _ = effort.textbook(f"{HDLL}__a211oi_1", "C1")
    assert g == pytest.approx(7 / 3)


def test_same_pmos_consistency_shipped_at_tt(tmp_path):
    """The same-PMOS arcs found in the kit's netlists and their shipped large-load slopes, with no
    runs of ours (empty build): 18 arcs of inv_1, nand2_1 ... nand4bb_1; inv_1 A the slowest-rising
    at 5.617 ns/pF, nand4bb_1 C 7.409, spread 31.9% (reports/causes.md, section 1)."""
    per_arc, summary = corners.same_pmos_consistency(tmp_path, (TT,))
    assert len(per_arc) == 18 and "ours_ns_per_pF" not in per_arc
    assert sorted(set(per_arc.cell)) == ["inv_1", "nand2_1", "nand2b_1", "nand3_1", "nand3b_1", "nand4_1",
                                         "nand4b_1", "nand4bb_1"]
    slope = per_arc.set_index(["cell", "pin"]).shipped_ns_per_pF
    assert slope[("inv_1", "A")] == pytest.approx(5.617, abs=5e-4)
    assert slope[("nand4bb_1", "C")] == pytest.approx(7.409, abs=5e-4)
    s = summary.iloc[0]
    assert s.arcs == 18 and s.inv_1_shipped_rank == 1
    assert s.shipped_spread_pct == pytest.approx(31.905, abs=5e-3)


def test_variant_header_changes_one_condition():
    """A variant changes only what it names: the model section (through the corner name that
    process_section reads), the temperature, or body-bias supplies."""
    h = kit.header(HD, TT)
    v = corners._header(h, corners.Variant("ss_models", section="ss"))
    assert v.corner == "ss_025C_1v80" and kit.process_section(v.corner) == kit.process_section(SS)
    assert (v.temperature, v.voltage_map) == (h.temperature, h.voltage_map)
    v = corners._header(h, corners.Variant("hot", temperature=100.0, supplies={"VPB": 2.0}))
    assert v.corner == TT and v.temperature == 100.0
    assert v.voltage_map["VPB"] == 2.0 and v.voltage_map["VPWR"] == h.voltage_map["VPWR"]


def test_on_grid_finds_shipped_points_only():
    """A run point is on the shipped grid when both its slew and load match to 1e-6 relative."""
    import numpy as np
    slews, loads = np.array([1e-11, 2e-11, 4e-11]), np.array([1e-15, 3e-15])
    assert corners._on_grid(slews, loads, 2e-11 * (1 + 1e-9), 3e-15) == (1, 1)
    assert corners._on_grid(slews, loads, 3e-11, 3e-15) is None
    assert corners._on_grid(slews, loads, 1e-11, 2e-15) is None
