"""causes and the helpers it shares with corners (studies.common): the pure analysis functions
against figures worked out in the docstrings (no ngspice, no kit)."""
from __future__ import annotations

from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from jaggedpin.studies import causes, common
from jaggedpin.wave import measure


def fet(drain, gate, source, model="sky130_fd_pr__pfet_01v8_hvt", w=1.0, l=0.15):
    return SimpleNamespace(drain=drain, gate=gate, source=source, model=model, params={"w": w, "l": l})


def test_slope_exact_line_and_least_squares():
    """y = 3x + 2 -> 3; (0,0), (1,1), (2,4): mean x 1, mean y 5/3, sum dx*dy = 4, sum dx^2 = 2 -> 2."""
    assert common.slope([1, 2, 5], [5, 8, 17]) == pytest.approx(3.0)
    assert common.slope([0, 1, 2], [0, 1, 4]) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        common.slope([1], [1])


def test_large_load_slopes_use_last_columns():
    """Row 1: last three columns rise 1 per unit -> 1; row 2: 2 per unit -> 2 (first columns ignored)."""
    idx = [0.0, 1.0, 2.0, 3.0, 4.0]
    vals = [[9, 9, 0, 1, 2], [-5, 7, 0, 2, 4]]
    assert common.large_load_slopes(idx, vals, 3) == pytest.approx([1.0, 2.0])


def test_pct_err_and_edge_stats():
    """ours 1.1 vs 1.0 -> +10%; 0.8 vs 1.0 -> -20%. Delay errors +10, -20; transition +30, +40:
    |errors| 10, 20, 30, 40 -> median 25; signed medians -5 and 35."""
    assert causes.pct_err([1.1, 0.8], [1.0, 1.0]) == pytest.approx([10.0, -20.0])
    s = causes.edge_stats([1.1, 0.8], [1.0, 1.0], [1.3, 1.4], [1.0, 1.0])
    assert s["median_abs_err_pct"] == pytest.approx(25.0)
    assert s["delay_median_signed_pct"] == pytest.approx(-5.0)
    assert s["transition_median_signed_pct"] == pytest.approx(35.0)
    assert s["n_points"] == 4


def test_single_pmos_pullup_pins():
    inv = [fet("Y", "A", "VPWR"), fet("Y", "A", "VGND", "sky130_fd_pr__nfet_01v8", 0.65)]
    assert common.single_pmos_pullup_pins(inv, "Y") == ["A"]
    nand2 = [fet("VPWR", "A", "Y"), fet("Y", "B", "VPWR"), fet("Y", "A", "n1", "sky130_fd_pr__nfet_01v8", 0.65)]
    assert sorted(common.single_pmos_pullup_pins(nand2, "Y")) == ["A", "B"]
    nor2 = [fet("n1", "A", "VPWR"), fet("Y", "B", "n1")]          # series pull-up
    assert common.single_pmos_pullup_pins(nor2, "Y") == []
    wide = [fet("Y", "A", "VPWR", w=0.79)]                        # other width
    assert common.single_pmos_pullup_pins(wide, "Y") == []
    svt = [fet("Y", "A", "VPWR", model="sky130_fd_pr__pfet_01v8")]  # other model
    assert common.single_pmos_pullup_pins(svt, "Y") == []
    two = [fet("Y", "A", "VPWR"), fet("Y", "A", "VPWR")]          # two fingers on one pin: not single
    assert common.single_pmos_pullup_pins(two, "Y") == []


def test_spread_and_kit_share():
    """(7.409 - 5.617) / 5.617 = 31.9%; 1.268 / 1.060 - 1 = 19.6%."""
    assert common.spread_pct([5.617, 6.6, 7.409]) == pytest.approx(31.90, abs=0.01)
    assert common.kit_share(1.268, 1.060) == pytest.approx(19.62, abs=0.01)


NET = """* test
.subckt cellx A VGND VNB VPB VPWR Y
X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
R0 VPWR VPWR.t0 264.9
R1 Y.n0 Y.t1 235.56
R2 Y Y.n0 2.2
R3 VPB VPB.t0 350.8
R4 A A.t0 1
R5 A A.t1 1
C0 Y.t1 VPB 1f
C1 Y.t1 Y.n0 0.5f
.ends
"""


def test_short_resistors_merges_nodes_onto_ports():
    out = causes.short_resistors(NET, lambda n, a, b, o: n in ("R0", "R1", "R2"))
    lines = out.splitlines()
    assert not any(l.startswith(("R0", "R1", "R2")) for l in lines)
    assert any(l.startswith("R3 VPB VPB.t0") for l in lines)
    x1 = next(l for l in lines if l.startswith("X1"))
    assert x1.split()[1] == "Y" and x1.split()[3] == "VPWR"       # drain and source now the ports
    assert "C0 Y VPB 1f" in lines
    assert not any(l.startswith("C1") for l in lines)             # cap across one merged node dropped


def test_short_well_resistors_only():
    out = causes.short_resistors(NET, causes.is_well_resistor)
    assert "R3" not in out and "R0 VPWR VPWR.t0 264.9" in out
    x1 = next(l for l in out.splitlines() if l.startswith("X1"))
    assert x1.split()[4] == "VPB"


def test_drop_caps_diffusion_and_swap_model():
    assert "C0" not in causes.drop_caps(NET) and "R0" in causes.drop_caps(NET)
    nd = causes.drop_diffusion(NET)
    assert "ad=" not in nd and "ps=" not in nd and "w=1 l=0.15" in nd and "C0 Y.t1 VPB 1f" in nd
    sw = causes.swap_model(NET, "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")
    assert "pfet_01v8_hvt" not in sw and "sky130_fd_pr__pfet_01v8 ad=0.26" in sw
    assert "sky130_fd_pr__nfet_01v8 ad=0.169" in sw


def test_shape_pwl_scales_the_20_80_time_to_the_slew():
    """A linear 0-1.8 V edge over 1 ns (20-80 time 0.6 ns) scaled to a 0.3 ns slew becomes a
    0.5 ns ramp starting at t0; its 20-80 time is 0.3 ns. Falling: the mirror image."""
    t = np.linspace(0, 1e-9, 1001)
    for rising in (True, False):
        v = 1.8 * t / 1e-9 if rising else 1.8 * (1 - t / 1e-9)
        pts = causes.shape_pwl(t, v, 1.8, rising, 20, 80, 0.3e-9, 20e-12, tail=0.001)
        tt, vv = np.array(pts).T
        assert pts[1][0] == pytest.approx(20e-12, rel=1e-6, abs=0)
        assert measure.transition(tt, vv, 1.8, rising, 20, 80, 1.0) == pytest.approx(0.3e-9, rel=1e-3, abs=0)
        assert tt[-2] - tt[1] == pytest.approx(0.5e-9 * 0.998, rel=1e-3, abs=0)


def test_device_sizes_ignore_order_and_terminals():
    a = [fet("Y", "A", "VPWR"), fet("Y", "A", "VGND", "sky130_fd_pr__nfet_01v8", 0.65)]
    b = [fet("VGND", "A", "Y", "sky130_fd_pr__nfet_01v8", 0.65), fet("VPWR", "A", "Y")]
    assert causes.device_sizes(a) == causes.device_sizes(b)
    assert causes.device_sizes(a) != causes.device_sizes([fet("Y", "A", "VPWR", w=0.79), a[1]])


def test_library_verdict_worked_out():
    """Plain pull-up slope 0.95 and pull-down 0.87 of the shipped: the pull-up is 5% stronger, the pull-down
    13% stronger, relative imbalance 0.95 / 0.87 - 1 = +9.2%; rc 1.10 and 0.97: R multiplies the slopes by
    1.158 and 1.115, and the fall agrees by cancellation."""
    bias = pd.DataFrame({"netlist": ["plain", "plain", "rc", "rc"], "edge": ["rise", "fall"] * 2,
                         "cells": [10] * 4, "signed_median_pct": [-16.0, -21.0, 8.0, -1.0],
                         "cells_slower_pct": [0.0, 0.0, 90.0, 30.0]})
    scale = pd.DataFrame({"netlist": ["plain", "plain", "rc", "rc"], "edge": ["rise", "fall"] * 2,
                          "stage": ["pfet_01v8_hvt", "nfet_01v8"] * 2, "points": [100] * 4,
                          "scale": [0.82, 0.78, 1.08, 1.0]})
    slopes = pd.DataFrame({"netlist": ["plain", "plain", "rc", "rc"], "edge": ["rise", "fall"] * 2,
                           "stage": ["pfet_01v8_hvt", "nfet_01v8"] * 2, "arcs": [50] * 4,
                           "median_ratio": [0.95, 0.87, 1.10, 0.97]})
    f = causes.library_figures(bias, scale, slopes)
    assert f[("plain", "rise", "slope")] == 0.95 and f[("rc", "fall", "scale")] == 1.0
    text = "\n".join(causes.library_verdict(f, ("plain", "rc")))
    assert "5% stronger" in text and "13% stronger" in text and "+9.2%" in text
    assert "1.158 on rise and 1.115 on" in text and "by cancellation" in text
    assert "Fast on both edges" in text


def test_cached_many_runs_each_job_once_in_a_folder_of_its_own(monkeypatch, tmp_path):
    """Five jobs, one listed twice, the others differing in edge, keywords or variant: four runs side
    by side (WORKERS threads), each in work/<cell>/<variant>/<edge>/<its hash>, no two in one folder; the
    repeated job's result given for both places it is listed.  (run_edge stands in: no ngspice.)"""
    seen = []

    def run_edge(cell, variant, out_rising, work=None, **kw):
        seen.append(work)
        return pd.DataFrame({"delay": [float(len(seen))]})
    monkeypatch.setattr(causes, "OUT", tmp_path)
    monkeypatch.setattr(causes, "run_edge", run_edge)
    monkeypatch.setattr(causes, "log", lambda m: None)
    cell = causes.PFX + "inv_1"
    rc, plain = causes.Variant("rc", "* rc netlist\n"), causes.Variant("plain", "* plain netlist\n")
    jobs = [(cell, rc, True, {}), (cell, rc, False, {}), (cell, rc, True, {}), (cell, rc, True, {"slews": [0]}),
            (cell, plain, True, {})]
    got = causes.cached_many(jobs)
    assert len(seen) == 4 and len(set(seen)) == 4
    assert sorted(str(w.relative_to(tmp_path / "work" / cell).parent) for w in seen) == \
        ["plain/rise", "rc/fall", "rc/rise", "rc/rise"]
    assert len(got) == 5 and got[0].equals(got[2])
    assert len({float(g.delay.iloc[0]) for g in got}) == 4
