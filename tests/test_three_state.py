"""Tri-state cells: Z found in DC, `three_state` and `function` from the truth table, enable and
disable timing groups beside the data arc, read by OpenSTA.

References: the shipped Liberty of einvp_1 (function, three_state, the groups' related_pin,
timing_type and timing_sense; tables within the specification's bound, or the model left out of the
written libraries and listed in GAPS.md), OpenSTA reading
the file with no warning and timing a path through the enable arc, and truth tables written out here.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd

import pytest

from jaggedpin import guards, kit
from jaggedpin.arcs import three_state
from jaggedpin.arcs.three_state import state_arcs
from jaggedpin.characterize.cell import characterize_cell
from jaggedpin.characterize.logic import logic
from jaggedpin.characterize.ports import cell_ports
from jaggedpin.characterize.runner import Context, Stats, simulate
from jaggedpin.liberty.read import read_library
from jaggedpin.check import compare, tools
from jaggedpin.check import playback as verify
from jaggedpin.model import function as fn
from jaggedpin.netlist import netlist_path
from jaggedpin.paths import out_dir
from jaggedpin.report import accuracy, bounds

CELL = "sky130_fd_sc_hd__einvp_1"
ROOT = Path(__file__).resolve().parents[1]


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
    with pytest.MonkeyPatch.context() as mp:      # the module's build folder, restored after the module
        mp.setenv("JAGGEDPIN_BUILD", str(build))
        yield build, characterize_cell(CELL, kind="rc", build=build, log=lambda m: None)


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


def test_off_grid_of_three_state_groups_judged(einvp, gate, tmp_path):
    """offgrid-three-state: the verification stage runs einvp_1's TE->Z three_state_enable and _disable
    groups beside its A->Z group, off the grid and on it, every table with rows and no failure, and the
    off-grid gate judges each: pass, or `left out` where GAPS.md lists the miss (einvp_1 rc is in no
    make sample: its row says so)."""
    build, m = einvp
    lib = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.lib"
    net = netlist_path(CELL, "rc", build)
    rows = pd.concat([verify.check_library(lib, CELL, net, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, tmp_path / w, "rc",
                                           log=lambda msg: None, on_grid=(w == "ongrid")).assign(where=w)
                      for w in ("offgrid", "ongrid")], ignore_index=True)
    got = set(zip(rows.timing_type, rows.table))
    for tt in ("three_state_enable", "three_state_disable"):
        assert {(tt, "cell_rise"), (tt, "cell_fall")} <= got, got
    assert {("three_state_enable", "rise_transition"), ("three_state_enable", "fall_transition")} <= got
    assert (rows.failure.fillna("") == "").all(), rows.failure.tolist()
    gate(verify.offgrid_verdicts(rows, kit.DEFAULT_CORNER, "rc"))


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


# --- the tri-state load index (issue 23): a driver's own Z capacitance in the load OpenSTA counts ------

PROBE = ROOT / "tests" / "cases" / "tristate_load"


def _probe(tmp_path, z_line: str, top: str) -> str:
    """OpenSTA's output of tests/cases/tristate_load/probe.tcl on a copy of probe.lib whose Z capacitance
    line is z_line."""
    text = (PROBE / "probe.lib").read_text()
    assert text.count("      capacitance : 0.05;\n") == 1
    tmp_path.mkdir(parents=True, exist_ok=True)
    lib = tmp_path / f"{top}.lib"
    lib.write_text(text.replace("      capacitance : 0.05;\n", z_line))
    return tools.run_sta(f"set lib {lib}\nset top {top}\nsource {PROBE / 'probe.tcl'}\n", tmp_path / top)


def _looked_up(out: str) -> dict[str, float]:
    """total_output_net_capacitance (pF) of each report_dcalc arc (the first table's line of each)."""
    found = {}
    for block in re.split(r"^(?=\S+ [\^v] -> Z )", out, flags=re.MULTILINE)[1:]:
        arc = block.split("\n", 1)[0].strip()
        found[arc] = float(re.search(r"total_output_net_capacitance = ([\d.]+)", block).group(1))
    return found


@pytest.mark.parametrize("z_line, top, rise, fall", [
    ("      capacitance : 0;\n", "one", 0.002, 0.002),
    ("      capacitance : 0.05;\n", "one", 0.052, 0.052),
    ("      capacitance : 0.05;\n", "two", 0.102, 0.102),
    ("      capacitance : 0.05;\n", "rcvr", 0.057, 0.057),
    ("", "one", 0.002, 0.002),
    ("      capacitance : 0.05; rise_capacitance : 0.04; fall_capacitance : 0.06;\n", "one", 0.042, 0.062),
    ("      capacitance : 0.05; rise_capacitance : 0.04; fall_capacitance : 0.06;\n", "two", 0.082, 0.122),
], ids=["z0-one", "z50-one", "z50-two", "z50-receiver", "no-z-one", "zrf-one", "zrf-two"])
def test_opensta_counts_every_tristate_pin_in_the_load(tmp_path, z_line, top, rise, fall):
    """OpenSTA 3.1.0 (tests/cases/tristate_load: a made-up tbuf, 2 fF of set_load on its net, a 7 fF
    receiver): the load it looks a tri-state driver's tables up at (data and enable arcs) holds the
    driver's own Z capacitance and every other tri-state driver's on the net, by output edge (rise_ /
    fall_capacitance where the pin has them), beside the set_load and the receivers.  sta_output.txt
    holds these runs' lines."""
    out = _probe(tmp_path, z_line, top)
    assert tools.problems(out) == []
    got = _looked_up(out)
    assert set(got) == {"A ^ -> Z ^", "A v -> Z v", "TE_B v -> Z Z1", "TE_B v -> Z Z0"}, got
    for arc, c in got.items():
        assert c == pytest.approx(rise if ("^ -> Z ^" in arc or "Z1" in arc) else fall, abs=1e-6), (arc, c)


def test_recorded_probe_output_is_opensta_s(tmp_path):
    """sta_output.txt, the record of the convention, holds the totals a run gives today (one per arc
    and variant, in order)."""
    text = (PROBE / "sta_output.txt").read_text()
    recorded = [float(x) for x in re.findall(r"total_output_net_capacitance = ([\d.]+)", text)]
    now = []
    for z in ("      capacitance : 0;\n", "      capacitance : 0.05;\n",
              "      capacitance : 0.05; rise_capacitance : 0.04; fall_capacitance : 0.06;\n"):
        for top in ("one", "two", "rcvr"):
            now += [float(x) for x in re.findall(r"total_output_net_capacitance = ([\d.]+)",
                                                 _probe(tmp_path / top / str(len(now)), z, top))]
    assert recorded == now


# The gate: OpenSTA on the written Liberty against ngspice of the same net (the driver on its rc netlist
# into a capacitor, this module's own deck and crossings) at points of the table's own index, where
# OpenSTA's lookup is exact: worst |error| of delay and transition per output edge within
# bounds.TRISTATE_LOAD.

def load_verdicts(cell: str, rows: list[dict]) -> list[bounds.Verdict]:
    """The tri-state load gate over rows (edge, label, quantity, sta, spice: s), per output edge and
    quantity the worst |sta - spice| / spice in %, the point named.  The real check and its just-past
    cases call it; no row is an error, a NaN figure FAILs."""
    if not rows:
        raise bounds.GateError(f"{cell}: no point to judge the tri-state load by")
    out = []
    for edge in ("rise", "fall"):
        for q in ("delay", "transition"):
            mine = [r for r in rows if r["edge"] == edge and r["quantity"] == q]
            if not mine:
                raise bounds.GateError(f"{cell}: no {edge} {q} point to judge the tri-state load by")
            worst, at = -1.0, ""
            for r in mine:
                err = abs(r["sta"] - r["spice"]) / abs(r["spice"]) * 100
                if not math.isnan(worst) and not err <= worst:     # NaN wins and stays
                    worst, at = err, f"{r['label']}: OpenSTA {r['sta'] * 1e12:.2f} ps, ngspice {r['spice'] * 1e12:.2f} ps"
            out.append(bounds.judge(f"tristate-load/{cell.split('__')[-1]}/{edge}/{q}",
                                    f"tri-state load: {cell.split('__')[-1]} {edge} {q}, OpenSTA vs ngspice",
                                    worst, bounds.TRISTATE_LOAD, detail=f"worst at {at}", rows=[]))
    return out


def _rows(figures: dict[str, list[float]], value: float = 100e-12) -> list[dict]:
    """Hand-made rows: per (edge quantity) key, the n-th point's OpenSTA value off ngspice's by figures[key][n] %."""
    return [{"edge": k.split()[0], "quantity": k.split()[1], "label": f"p{n}", "spice": value,
             "sta": value * (1 + e / 100)} for k, errs in figures.items() for n, e in enumerate(errs)]


KEYS = ("rise delay", "rise transition", "fall delay", "fall transition")
LOAD_CASES = [(f"tristate-load-{k.replace(' ', '-')}-{s}{b + d:g}%-{'fails' if d > 0 else 'passes'}", k,
               float(f"{s}{b + d}"), "FAIL" if d > 0 else "pass")
              for k in KEYS for b in [bounds.TRISTATE_LOAD.value] for s in "+-" for d in (0.01, -0.01)]


@pytest.mark.parametrize("key, err, status", [c[1:] for c in LOAD_CASES], ids=[c[0] for c in LOAD_CASES])
def test_tristate_load_gate(key, err, status):
    """The gate on hand-made rows (no ngspice): one point of three just past the bound either way FAILs
    naming it while the other figures pass; just inside passes.  The others sit at half the bound."""
    half = bounds.TRISTATE_LOAD.value / 2
    for at in range(3):
        figs = {k: [half, -half, half] for k in KEYS}
        figs[key] = [half] * 3
        figs[key][at] = err
        vs = {v.gap_id.split("/", 2)[2].replace("/", " "): v for v in load_verdicts(CELL, _rows(figs))}
        assert vs[key].status == status and all(v.status == "pass" for k, v in vs.items() if k != key), vs
        assert f"worst at p{at}:" in vs[key].detail


def test_tristate_load_gate_without_or_garbled_input():
    """No row, or no row of one edge, is an error; a NaN figure (a garbled run) FAILs."""
    with pytest.raises(bounds.GateError):
        load_verdicts(CELL, [])
    with pytest.raises(bounds.GateError):
        load_verdicts(CELL, _rows({k: [0.1] for k in KEYS if not k.startswith("fall")}))
    rows = _rows({k: [0.1, 0.1] for k in KEYS})
    rows[1]["spice"] = float("nan")
    assert [v.status for v in load_verdicts(CELL, rows)][0] == "FAIL"


# --- this module's own deck: the driver on its rc netlist into a capacitor ---------------------------

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def _cross(t, v, level: float, rising: bool, after: float) -> float:
    """First crossing of `level` in the direction given after `after` (linear between samples)."""
    s = (v - level) if rising else (level - v)
    k = np.flatnonzero((s[:-1] < 0) & (s[1:] >= 0) & (t[1:] > after))
    if not k.size:
        raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after:.3g} s")
    k = int(k[0])
    return float(t[k] + (t[k + 1] - t[k]) * -s[k] / (s[k + 1] - s[k]))


def spice_net(cell: str, netlist: Path, header, c_ext: float, slew: float, rising: bool, work: Path,
              enable: dict, pin: str = "A", hold: float | None = None) -> tuple[float, float]:
    """Delay and transition (s) of `cell` on its netlist, `pin` ramping (a linear ramp whose 20-80% time
    under the header's thresholds is slew; enable: its other inputs' levels) into a capacitor c_ext on Z:
    this module's deck, ngspice's raw file, this module's crossings.  hold: a Z output's level before an
    enable edge, held there through 10 Mohm (the characterisation's R_HOLD, arcs.three_state)."""
    from jaggedpin.netlist import spicefile
    from jaggedpin.sim import models
    from jaggedpin.sim.raw import read_raw
    vdd = header.vdd
    lo_pct, hi_pct = (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) if rising else \
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    full = slew * header.slew_derate_from_library * 100 / (hi_pct - lo_pct)
    ports = spicefile.read(netlist).ports
    lib = models.subset_library(kit.process_section(header.corner), {d.model for d in spicefile.devices(netlist)},
                                work / "models")
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    t0 = 50e-12
    conn = {**{p: p.lower() for p in header.voltage_map}, pin: "in", "Z": "z",
            **{p: ("hi" if v else "lo") for p, v in enable.items()}}
    tstop = t0 + full + 4e-9
    lines = [f'.include "{lib}"', f'.include "{netlist.resolve()}"', f".temp {header.temperature}",
             ".option method=gear reltol=1e-4",
             *[f"v{p.lower()} {p.lower()} 0 {v}" for p, v in header.voltage_map.items()],
             f"vhi hi 0 {vdd}", "vlo lo 0 0", f"vin in 0 PWL(0 {v0} {t0} {v0} {t0 + full} {v1})",
             "X1 " + " ".join(conn[p] for p in ports) + f" {cell}", f"cext z 0 {c_ext}",
             *([f"vhold hold 0 {hold}", "rhold z hold 1e7"] if hold is not None else []),
             ".control", "set strict_errorhandling", "set filetype=binary",
             f"tran {min(full / 50, 1e-12)} {tstop} 0 {min(full / 50, 1e-12)}", "write out.raw v(in) v(z)", "quit",
             ".endc", ".end"]
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(SPICEINIT)
    (work / "net.sp").write_text("\n".join(lines) + "\n")
    (work / "out.raw").unlink(missing_ok=True)
    guards.run("ngspice", ["ngspice", "-b", "net.sp"], work, guards.NGSPICE_S, capture_output=True, text=True)
    plot = read_raw(work / "out.raw")[0]
    t, vi, vz = plot["time"], plot["v(in)"], plot["v(z)"]
    out_rising = bool(vz[-1] > vdd / 2)
    assert abs(vz[-1] - (vdd if out_rising else 0.0)) < 0.01 * vdd, f"{work}: Z not settled at {tstop} s"
    in_pct = header.input_threshold_pct_rise if rising else header.input_threshold_pct_fall
    out_pct = header.output_threshold_pct_rise if out_rising else header.output_threshold_pct_fall
    delay = _cross(t, vz, vdd * out_pct / 100, out_rising, t0) - _cross(t, vi, vdd * in_pct / 100, rising, t0)
    lo, hi = ((header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise) if out_rising else
              (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall))
    a = _cross(t, vz, vdd * (lo if out_rising else hi) / 100, out_rising, t0)
    b = _cross(t, vz, vdd * (hi if out_rising else lo) / 100, out_rising, a)
    return delay, (b - a) / header.slew_derate_from_library


def sta_net(lib: Path, header, cell: str, points: list, work: Path) -> dict[int, tuple[float, float]]:
    """OpenSTA's delay and transition (s) of Z of one instance of `cell` per point (NetPoint: the pin that
    ramps and its edge, the other input held by set_case_analysis, the other pin's arcs to Z disabled,
    slew and set_load)."""
    work.mkdir(parents=True, exist_ok=True)
    t, c = header.time_unit, header.capacitive_load_unit
    ins = "".join(f"  input a{k}, t{k}; output z{k};\n  {cell} u{k} (.A(a{k}), .TE(t{k}), .Z(z{k}));\n"
                  for k in range(len(points)))
    (work / "n.v").write_text(f"module n ({', '.join(f'a{k}, t{k}, z{k}' for k in range(len(points)))});\n{ins}endmodule\n")
    script = [f"read_liberty {lib}", f"read_verilog {work / 'n.v'}", "link_design n"]
    for k, p in enumerate(points):
        port, other = {"A": (f"a{k}", "TE"), "TE": (f"t{k}", "A")}[p.pin]
        script += [f"set_input_transition {p.slew / t:.9g} [get_ports {port}]",
                   f"set_load {p.c_ext / c:.9g} [get_ports z{k}]",
                   f"set_case_analysis {p.held[other]} [get_ports {'t' if other == 'TE' else 'a'}{k}]",
                   # the other pin's arcs stay merged into Z's slew under set_case_analysis (OpenSTA 3.1.0:
                   # 16.15 against the data arc's 14.78 ps at einvp_1's first point): this pin's arc alone
                   f"set_disable_timing -from {other} -to Z [get_cells u{k}]",
                   f'puts "jaggedpin-path {k}"',
                   f"report_checks -{'rise' if p.rising else 'fall'}_from [get_ports {port}] "
                   f"-{'rise' if p.out_rising else 'fall'}_to [get_ports z{k}] "
                   "-unconstrained -fields {slew capacitance input_pin} -digits 6"]
    out = tools.run_sta("\n".join(script) + "\n", work)
    assert tools.problems(out) == [], tools.problems(out)
    got = {}
    for mark, path in tools.port_paths(out).items():
        _, incr, _, slew = next(q for q in path.points if q[0] == f"u{mark}/Z")
        got[int(mark)] = (incr * t, slew * t)
    assert sorted(got) == list(range(len(points))), f"{work}: OpenSTA timed points {sorted(got)}"
    return got


@dataclass
class NetPoint:
    """One net of the check: the driver's A edge, the input slew and the capacitor on Z (s, F), its label,
    and ngspice's delay and transition of it (s)."""
    rising: bool
    slew: float
    c_ext: float
    label: str
    out_rising: bool
    pin: str = "A"
    held: dict = None          # the other input's level
    hold: float | None = None  # an enable point's Z level before the edge (spice_net)
    delay: float = math.nan
    transition: float = math.nan


def net_points(lib: Path, netlist: Path, work: Path) -> list[NetPoint]:
    """The nets of einvp_1's check, chosen on a Liberty file's A->Z and TE->Z enable tables: A rising and
    falling (TE at 1), TE rising with A at 0 and at 1 (Z from Z to 1 and to 0), each at the first and the
    middle slew of the table's own index, and capacitors that make its first and middle load with the
    file's Z capacitance of that output edge (where OpenSTA's lookup is exact); each run in this module's
    deck."""
    vdd = kit.header().vdd
    header, models = read_library(lib)
    m = next(x for x in models if x.name == CELL)
    own = m.pins["Z"].edge_capacitances()
    data = next(t for t in m.pins["Z"].timing if t.related_pin == "A" and t.timing_type == "combinational" and not t.when)
    enable = next(t for t in m.pins["Z"].timing if t.related_pin == "TE" and t.timing_type == "three_state_enable")
    cases = [(data, "A", r, ENABLE, fn.output_rises(data.timing_sense, r), None) for r in (True, False)]
    cases += [(enable, "TE", fn.output_rises(enable.timing_sense, True), {"A": a}, not a, vdd * a) for a in (0, 1)]
    points = []
    for tg, pin, rising, held, out_rising, hold in cases:
        tab = tg.tables["cell_rise" if out_rising else "cell_fall"]
        for slew in (tab.index_1[0], tab.index_1[len(tab.index_1) // 2]):
            for load in (tab.index_2[0], tab.index_2[len(tab.index_2) // 2]):
                c_ext = load - own[0 if out_rising else 1]
                points.append(NetPoint(rising, slew, c_ext, f"{pin} {'rise' if rising else 'fall'} {slew * 1e12:.1f} ps"
                                       f"{' (' + ','.join(f'{k}={v}' for k, v in held.items()) + ')'}, "
                                       f"{c_ext * 1e15:.3f} fF on Z (index {load * 1e15:.3f} fF)", out_rising,
                                       pin, held, hold))
    for k, p in enumerate(points):
        p.delay, p.transition = spice_net(CELL, netlist, kit.header(), p.c_ext, p.slew, p.rising, work / f"p{k}",
                                          p.held, p.pin, p.hold)
    return points


ENABLE = {"TE": 1}    # einvp_1 drives Z while TE is 1 (its three_state "!TE")


def convention_rows(lib: Path, points: list[NetPoint], work: Path) -> list[dict]:
    """load_verdicts' rows of a Liberty file: OpenSTA's delay and transition of each net (set_load its
    capacitor on Z) beside ngspice's."""
    header, _ = read_library(lib)
    sta = sta_net(lib, header, CELL, points, work)
    rows = []
    for k, p in enumerate(points):
        timed = sta[k]
        rows += [{"edge": "rise" if p.out_rising else "fall", "quantity": q, "label": p.label, "spice": spice,
                  "sta": t} for q, spice, t in (("delay", p.delay, timed[0]), ("transition", p.transition, timed[1]))]
    return rows


@pytest.fixture(scope="module")
def nets(einvp, tmp_path_factory):
    """The written einvp_1 (rc) Liberty and its check's nets, run once in this module's deck."""
    build, _ = einvp
    lib = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.lib"
    return lib, net_points(lib, netlist_path(CELL, "rc", build), tmp_path_factory.mktemp("nets"))


def test_z_capacitance_written_and_the_index_counts_it(einvp):
    """Z carries capacitance, rise_ and fall_capacitance (its Z state, arcs.pin_capacitance), and every
    table of Z is indexed by the kit's loads outside the cell (its index less its Z capacitance) plus
    ours: its first load is ours plus the kit's 0.5 fF."""
    _, m = einvp
    z, ship = m.pins["Z"], kit.shipped_cell(CELL).pins["Z"]
    assert z.capacitance and z.rise_capacitance and z.fall_capacitance
    assert z.capacitance == pytest.approx((z.rise_capacitance + z.fall_capacitance) / 2)
    for tg in z.timing:
        st = next(t for t in ship.timing if t.related_pin == tg.related_pin and t.timing_type == tg.timing_type)
        for name, tab in tg.tables.items():
            if not tab.index_2:
                continue
            own = z.rise_capacitance if compare.edge_of(name) == "rise" else z.fall_capacitance
            external = [x - ship.capacitance for x in st.tables[name].index_2]
            assert external[0] == pytest.approx(0.5e-15, rel=1e-3)
            assert compare.positions([x + own for x in external], tab.index_2, name, 1e-9)
            assert tab.index_2[0] == pytest.approx(own + external[0], rel=1e-9)


def test_opensta_equals_ngspice_of_the_same_net(nets, gate, tmp_path):
    """tristate-load-einvp_1: OpenSTA on the written Liberty (set_load C) against this module's ngspice
    deck of einvp_1 (rc) driving C on Z, A rising and falling and TE enabling Z to 1 and to 0, at 16 nets:
    within bounds.TRISTATE_LOAD per output edge, delay and transition (OpenSTA adds Z's own capacitance
    to C)."""
    lib, pts = nets
    gate(load_verdicts(CELL, convention_rows(lib, pts, tmp_path)))


def z_copy(lib: Path, path: Path, edit) -> Path:
    """A copy of a written Liberty whose Z pin's capacitance lines are edited: edit(name, value) gives the
    new value in the file's unit, or None to drop the line."""
    text = lib.read_text()
    start = text.index('    pin ("Z") {')
    end = text.index("      timing () {", start)
    block = text[start:end]
    for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
        m = re.search(rf"^      {name} : ([\d.eE+-]+);\n", block, re.MULTILINE)
        assert m, f"{lib}: Z has no {name}"
        new = edit(name, float(m.group(1)))
        block = block.replace(m.group(0), "" if new is None else f"      {name} : {new:.9g};\n")
    path.write_text(text[:start] + block + text[end:])
    return path


def predicted(lib: Path, points: list[NetPoint], delta: float) -> float:
    """The worst |error| (%) OpenSTA would give on a copy whose Z capacitance is `delta` (F) larger: each
    table of the file interpolated as OpenSTA does at the net's capacitor plus Z's plus delta."""
    from jaggedpin.model.lookup import interpolate
    _, models = read_library(lib)
    m = next(x for x in models if x.name == CELL)
    own = m.pins["Z"].edge_capacitances()
    worst = 0.0
    for p in points:
        tg = next(t for t in m.pins["Z"].timing if t.related_pin == p.pin and not t.when
                  and t.timing_type in ("combinational", "three_state_enable"))
        e = "rise" if p.out_rising else "fall"
        for name, spice in ((f"cell_{e}", p.delay), (f"{e}_transition", p.transition)):
            tab = tg.tables[name]
            v = interpolate(tab.index_1, tab.index_2, tab.values, p.slew, p.c_ext + own[0 if p.out_rising else 1] + delta)
            worst = max(worst, abs(v - spice) / spice * 100)
    return worst


def delta_for(lib: Path, points: list[NetPoint], target: float, sign: float) -> float:
    """The change of Z's capacitance (F, of that sign) at which predicted() reaches target % (bisection)."""
    lo, hi = 0.0, 5e-15
    assert predicted(lib, points, 0.0) < target < predicted(lib, points, sign * hi)
    for _ in range(60):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if predicted(lib, points, sign * mid) < target else (lo, mid)
    return sign * hi


@pytest.mark.parametrize("case", ["z-counted-twice", "z-missing", "z-plus-just-past", "z-minus-just-past",
                                  "z-plus-just-inside"])
def test_tristate_load_faults(nets, tmp_path, case):
    """Copies of the written Liberty against the same nets: Z's capacitance counted twice (x2) FAILs, Z
    without capacitance FAILs (OpenSTA counts none), and Z's capacitance moved by the amount that puts
    the predicted worst error (the file's tables interpolated at the moved load against the same ngspice
    values) at 1.1x the bound (either way) FAILs while 0.9x passes: the gate sees a load off by a
    fraction of Z's own capacitance."""
    lib, pts = nets
    bound = bounds.TRISTATE_LOAD.value
    unit = read_library(lib)[0].capacitive_load_unit
    edits = {"z-counted-twice": lambda n, v: 2 * v, "z-missing": lambda n, v: None}
    for name, target, sign in (("z-plus-just-past", 1.1, 1), ("z-minus-just-past", 1.1, -1),
                               ("z-plus-just-inside", 0.9, 1)):
        if case == name:
            d = delta_for(lib, pts, target * bound, sign) / unit
            edits[name] = lambda n, v, d=d: v + d
    copy = z_copy(lib, tmp_path / "copy.lib", edits[case])
    vs = load_verdicts(CELL, convention_rows(copy, pts, tmp_path / "sta"))
    failed = [v for v in vs if v.status == "FAIL"]
    assert bool(failed) == (case != "z-plus-just-inside"), [(v.check, v.figure_text) for v in vs]


def test_compare_refuses_a_tristate_output_without_capacitance(einvp):
    """z-missing-compare: our model's Z without capacitance cannot be read against the kit's index (its
    tables' loads count Z's own): an error naming it, never a comparison on the wrong index."""
    _, m = einvp
    m2 = replace(m, pins={**m.pins, "Z": replace(m.pins["Z"], capacitance=None, rise_capacitance=None,
                                                   fall_capacitance=None)})
    with pytest.raises(compare.CompareError, match="Z: the shipped tri-state output has capacitance; ours does not"):
        compare.point_errors(m2, kit.shipped_cell(CELL))
    assert not compare.point_errors(m, kit.shipped_cell(CELL)).empty


def test_playback_attaches_the_index_less_the_file_s_z(einvp, tmp_path):
    """playback-tristate-index: check.playback runs each point into its index value less the Z capacitance
    the file under test gives (OpenSTA's load): on a copy of einvp_1's Liberty holding its A->Z group only
    (the three_state groups are not played back yet), the grid's own corners and middle agree with the
    file within 1%; the same copy without Z's capacitance (a timer then counts none) misses by more than 5%."""
    from jaggedpin.liberty import write as lw
    build, _ = einvp
    lib = out_dir(build, kit.DEFAULT_LIB, kit.DEFAULT_CORNER, "rc") / f"{CELL}.lib"
    m = next(x for x in read_library(lib)[1] if x.name == CELL)
    z = m.pins["Z"]
    data_only = replace(m, pins={**m.pins, "Z": replace(z, timing=[t for t in z.timing if t.related_pin == "A"])})
    bare = replace(data_only, pins={**data_only.pins, "Z": replace(data_only.pins["Z"], capacitance=None,
                                                                   rise_capacitance=None, fall_capacitance=None)})
    worst = {}
    for name, model in (("data", data_only), ("bare", bare)):
        copy = lw.write_library([model], kit.header(), tmp_path / f"{name}.lib")
        rows = verify.check_library(copy, CELL, netlist_path(CELL, "rc", build), kit.DEFAULT_LIB, kit.DEFAULT_CORNER,
                                    tmp_path / name, "rc", log=lambda msg: None, on_grid=True)
        assert len(rows) == 2 * 2 * 5 and (rows.failure.fillna("") == "").all(), rows.failure.tolist()   # edges x quantities x points
        worst[name] = float(rows.err_pct.abs().max())
    assert worst["data"] < 1.0 and worst["bare"] > 5.0, worst
