"""The time-step check: halving the maximum step the sweep chose moves no measured number.

Reference: a direct ngspice rerun of the same points with tmax halved.  sky130_fd_sc_hd__nand4_1
(rc netlist), arc D->Y, the four corners of the shipped slew x load grid, both input edges, run
with the step characterize chooses (probe estimate, then refinement as in `sweep`), then with half
that step: delays may move by <= 0.5 %, transitions by <= 1 %.
"""
from __future__ import annotations

from jaggedpin import kit, paths
from jaggedpin.arcs.combinational import KIND as COMBINATIONAL
from jaggedpin.arcs.combinational import Setting, sweep_specs
from jaggedpin.characterize.grids import Grid, shipped_grid
from jaggedpin.characterize.logic import logic, plan_arcs
from jaggedpin.characterize.ports import cell_ports
from jaggedpin.characterize.runner import Context, Stats, run, simulate
from jaggedpin.netlist import extract, netlist_path

CELL = "sky130_fd_sc_hd__nand4_1"
KIND = "rc"


def test_halved_step_moves_nothing(tmp_path):
    header = kit.header()
    shipped = kit.shipped_cell(CELL)
    netlist = netlist_path(CELL, KIND, paths.build_dir())
    if not netlist.is_file():
        extract(CELL, netlist.parent)
    cp = cell_ports(CELL, netlist, header)
    lg = logic(cp, header, netlist, KIND, tmp_path / "logic")
    arcs = [a for a in plan_arcs(cp, lg["tables"], shipped) if a.related_pin == "D" and a.pin == "Y"]
    assert len(arcs) == 1 and arcs[0].timing_sense == "negative_unate"
    full = shipped_grid(shipped, "Y", "D")
    grid = Grid([full.slews[0], full.slews[-1]], [full.loads[0], full.loads[-1]])
    grids = {("Y", "D"): grid}

    # 1. the normal setting: characterize's own runner (probe estimate + refinement) on the corners
    ctx = Context(cp, header, netlist, KIND, tmp_path / "normal", lambda *_: None)
    rows, stats = run(ctx, COMBINATIONAL, sweep_specs(header, arcs, grids))
    assert len(rows) == 8

    # 2. the same points with tmax halved
    specs = sweep_specs(header, arcs, grids)
    key = ["arc", "state", "input_rising", "i_slew", "i_load"]
    normal = {tuple(r[k] for k in key): r for r in rows.to_dict("records")}
    for s in specs:
        r = normal[(s.arc, s.state, s.input_rising, s.i_slew, s.i_load)]
        s.setting = Setting(r["tstop"], r["tmax"] / 2)
    half = Context(cp, header, netlist, KIND, tmp_path / "half", lambda *_: None)
    res = simulate(half, COMBINATIONAL, specs, "half", Stats())
    assert len(res.plots) == len(specs)

    worst = {"delay": (0.0, None), "transition": (0.0, None)}
    for s, plot in zip(specs, res.plots):
        m = COMBINATIONAL.measure(half, s, plot)
        r = normal[(s.arc, s.state, s.input_rising, s.i_slew, s.i_load)]
        for q in worst:
            change = abs(m[q] - r[q]) / abs(r[q])
            if change >= worst[q][0]:
                worst[q] = (change, f"{s.label(CELL)}: {r[q]:.6g} s -> {m[q]:.6g} s (tmax {r['tmax']:.3g} s)")
    print(f"\nworst delay change {100 * worst['delay'][0]:.4f} % at {worst['delay'][1]}")
    print(f"worst transition change {100 * worst['transition'][0]:.4f} % at {worst['transition'][1]}")
    assert worst["delay"][0] <= 0.005, worst["delay"]
    assert worst["transition"][0] <= 0.01, worst["transition"]
