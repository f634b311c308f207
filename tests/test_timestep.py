"""The time-step check: halving the maximum step the sweep chose moves no measured number.

Reference: a direct ngspice rerun of the same points with tmax halved.  sky130_fd_sc_hd__nand4_1
(rc netlist), arc D->Y, the four corners of the shipped slew x load grid, both input edges, run
with the step characterize chooses (probe estimate, then refinement as in `sweep`), then with half
that step: delays may move by <= 0.5 %, transitions by <= 1 %.
"""
from __future__ import annotations

import shutil

import pytest

from jaggedpin import characterize as ch
from jaggedpin import kit
from jaggedpin.netlist import extract, netlist_path

CELL = "sky130_fd_sc_hd__nand4_1"
KIND = "rc"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


def test_halved_step_moves_nothing(tmp_path):
    header = kit.header()
    shipped = kit.shipped_cell(CELL)
    netlist = netlist_path(CELL, KIND)
    if not netlist.is_file():
        if shutil.which("magic") is None:
            pytest.skip("no rc netlist and no magic to extract it")
        extract(CELL, netlist.parent)
    cp = ch.cell_ports(CELL, netlist, header)
    lg = ch.logic(cp, header, netlist, KIND, tmp_path / "logic")
    arcs = [a for a in ch.plan_arcs(cp, lg["tables"], shipped) if a.related_pin == "D" and a.pin == "Y"]
    assert len(arcs) == 1 and arcs[0].timing_sense == "negative_unate"
    full = ch.shipped_grid(shipped, "Y", "D", header)
    grid = ch.Grid([full.slews[0], full.slews[-1]], [full.loads[0], full.loads[-1]])
    grids = {("Y", "D"): grid}

    # 1. the normal setting: characterize's own sweep (probe estimate + refinement) on the corners
    rows, stats = ch.sweep(cp, header, netlist, KIND, arcs, grids, tmp_path / "normal", log=lambda *_: None)
    assert len(rows) == 8

    # 2. the same points with tmax halved
    specs = ch.sweep_specs(cp, header, arcs, grids)
    key = ["arc", "state", "input_rising", "i_slew", "i_load"]
    normal = {tuple(r[k] for k in key): r for r in rows.to_dict("records")}
    for s in specs:
        r = normal[(s.arc, s.state, s.input_rising, s.i_slew, s.i_load)]
        s.setting = ch.Setting(r["tstop"], r["tmax"] / 2)
    res = ch.run_points(cp, header, netlist, KIND, specs, tmp_path / "half", "half")
    assert len(res.plots) == len(specs)

    worst = {"delay": (0.0, None), "transition": (0.0, None)}
    for s, plot in zip(specs, res.plots):
        m = ch.measure_point(cp, header, s, plot, CELL)
        r = normal[(s.arc, s.state, s.input_rising, s.i_slew, s.i_load)]
        for q in worst:
            change = abs(m[q] - r[q]) / abs(r[q])
            if change >= worst[q][0]:
                worst[q] = (change, f"{s.label(CELL)}: {r[q]:.6g} s -> {m[q]:.6g} s (tmax {r['tmax']:.3g} s)")
    print(f"\nworst delay change {100 * worst['delay'][0]:.4f} % at {worst['delay'][1]}")
    print(f"worst transition change {100 * worst['transition'][0]:.4f} % at {worst['transition'][1]}")
    assert worst["delay"][0] <= 0.005, worst["delay"]
    assert worst["transition"][0] <= 0.01, worst["transition"]
