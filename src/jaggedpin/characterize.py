"""Characterise one cell at one corner from one netlist: logic, arcs, and the timing sweep.

Two ngspice sessions per cell: `logic` (a DC truth table, which gives the function and the
arcs) and `sweep` (every arc, side state, edge, slew and load of the shipped index grid, and
the input pins' charge).  A point whose waveform shows the step was too coarse for its
output edge, or that had not settled, is rerun in one refinement session; nothing is defaulted.
"""
from __future__ import annotations

import json
import resource
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from . import cells, kit, measure
from .netlist import spicefile
from .spice import deck, models, ngspice

T0 = 20e-12          # time the input edge starts; the circuit sits at its DC point before
STEPS_PER_EDGE = 20  # maximum step <= input ramp / this while the input moves, output edge (0-100%) / this
FIRST_STEPS = 25     # the first guess aims a little finer, so few points need a rerun
REFINE = True        # our tables: the shipped grid plus midpoints (refine_grid)
SETTLE = 0.01        # output within 1% of vdd of its final rail at the end of a transient


class CharacterizeError(Exception):
    """Characterisation cannot go on; the message names cell, arc and point."""


@dataclass
class CellPorts:
    """A cell's ports in subckt order, split by role (from its own netlist and the header)."""
    cell: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    pg_pins: list[str]


def cell_ports(cell: str, netlist: Path, header: kit.Header) -> CellPorts:
    """Ports that reach only gates are inputs; ports on diffusion that are not supplies are outputs."""
    sub = spicefile.read(netlist)
    if sub.name != cell:
        raise CharacterizeError(f"{netlist}: subckt is {sub.name}, expected {cell}")
    pg = [p for p in sub.ports if p in header.voltage_map]
    gates, diff = set(), set()
    for d in sub.devices:
        gates.add(d.gate)
        diff.update((d.drain, d.source))
    inputs = [p for p in sub.ports if p not in pg and p in gates and p not in diff]
    outputs = [p for p in sub.ports if p not in pg and p in diff]
    other = [p for p in sub.ports if p not in pg + inputs + outputs]
    if other:
        raise CharacterizeError(f"{cell}: ports {other} are neither supplies, gate inputs nor outputs ({netlist})")
    if not inputs or not outputs:
        raise CharacterizeError(f"{cell}: not a combinational cell with inputs and outputs ({netlist})")
    return CellPorts(cell, sub.ports, inputs, outputs, pg)


def _session(cp: CellPorts, header: kit.Header, netlist: Path, kind: str, points) -> deck.Session:
    section = kit.process_section(header.corner)
    used = {d.model for d in spicefile.devices(netlist)}
    return deck.Session(
        cell=cp.cell, library=header.library, corner=header.corner, netlist_kind=kind,
        netlist_file=netlist.resolve(), model_lib=models.subset_library(section, used, kit.build_dir()),
        section=section,
        temperature=header.temperature, ports=cp.ports,
        supplies={p: header.voltage_map[p] for p in cp.pg_pins},
        inputs=cp.inputs, outputs=cp.outputs, points=points)


def _flat(v: float) -> list[tuple[float, float]]:
    return [(0.0, v), (1.0, v)]


# --- logic: the DC truth table ---------------------------------------------------

def logic(cp: CellPorts, header: kit.Header, netlist: Path, kind: str, workdir: Path) -> dict:
    """Truth table per output from DC operating points; an output between the rails is an error."""
    vdd = header.vdd
    points = []
    for st in cells.states(cp.inputs):
        label = f"{cp.cell} logic " + " ".join(f"{p}={v}" for p, v in st.items())
        points.append(deck.Point(label, {p: _flat(vdd * v) for p, v in st.items()},
                                 {o: 0.0 for o in cp.outputs}, "op",
                                 save=[f"v({deck.node(o, cp.inputs, cp.outputs)})" for o in cp.outputs]))
    res = ngspice.run(_session(cp, header, netlist, kind, points), workdir, "logic")
    tables = {o: {} for o in cp.outputs}
    for st, pt, plot in zip(cells.states(cp.inputs), points, res.plots):
        for o in cp.outputs:
            v = float(plot[f"v({deck.node(o, cp.inputs, cp.outputs)})"][0])
            if 0.1 * vdd < v < 0.9 * vdd:
                raise CharacterizeError(f"{pt.label}: output {o} at {v:.3f} V, not a logic level")
            tables[o][cells.state_key(st, cp.inputs)] = int(v > vdd / 2)
    return {"tables": tables, "seconds": res.seconds}


def plan_arcs(cp: CellPorts, tables: dict, shipped: dict | None) -> list[cells.Arc]:
    """Arcs per output; where the shipped cell groups a pin's two senses as one non_unate arc,
    do the same, otherwise one group per sense (as the shipped xnor2 does)."""
    arcs = []
    for o in cp.outputs:
        nonunate = set()
        if shipped and o in shipped["pins"]:
            nonunate = {t["related_pin"] for t in shipped["pins"][o]["timing"] if t["timing_sense"] == "non_unate"}
        for a in cells.arcs_from_table(cp.inputs, o, tables[o], split_senses=True):
            arcs.append(a)
        if nonunate:
            merged = []
            for pin in cp.inputs:
                group = [a for a in arcs if a.pin == o and a.related_pin == pin]
                if pin in nonunate and len(group) > 1:
                    merged.append(cells.Arc(o, pin, "non_unate",
                                            [s for a in group for s in a.side_states],
                                            [s for a in group for s in a.state_senses]))
                else:
                    merged.extend(group)
            arcs = [a for a in arcs if a.pin != o] + merged
    if shipped:
        arcs = [b for a in arcs for b in split_by_when(a, cp.inputs, shipped)]
    return arcs


def split_by_when(arc: cells.Arc, inputs: list[str], shipped: dict) -> list[cells.Arc]:
    """Where the shipped library gives a related pin state-dependent groups (`when`, as hdll does),
    one group per side state, each with its `when` and the shipped group's timing_sense for that
    state; otherwise the arc as it is (its tables: the worst state)."""
    groups = [t for t in shipped["pins"].get(arc.pin, {}).get("timing", []) if t["related_pin"] == arc.related_pin]
    if not groups or not all(t.get("when") for t in groups):
        return [arc]
    out = []
    for side, sense in zip(arc.side_states, arc.state_senses):
        when = cells.when_expr(side, inputs)
        match = [t for t in groups if cells.same_function(inputs, t["when"], when)]
        if not match:
            raise CharacterizeError(f"{shipped['name']}: {arc.related_pin}->{arc.pin} under {when} is sensitised "
                                    f"here but the shipped library has no group with that `when`")
        out.append(cells.Arc(arc.pin, arc.related_pin, match[0]["timing_sense"], [side], [sense], when=when))
    return out


# --- the sweep -------------------------------------------------------------------

@dataclass
class Grid:
    """index_1 (input_net_transition) and index_2 (total_output_net_capacitance), SI units."""
    slews: list[float]
    loads: list[float]


def shipped_grid(shipped: dict, output: str, related_pin: str, header: kit.Header) -> Grid:
    """The index grid of the shipped cell_rise/cell_fall table of an arc (grid only, no values)."""
    for t in shipped["pins"][output]["timing"]:
        if t["related_pin"] == related_pin:
            for name in ("cell_rise", "cell_fall"):
                tab = t["tables"].get(name)
                if tab and tab["index_1"] and tab["index_2"]:
                    return Grid([x * header.time_unit for x in tab["index_1"]],
                                [x * header.capacitive_load_unit for x in tab["index_2"]])
    raise CharacterizeError(f"{shipped['name']}: no shipped index grid for {related_pin}->{output}")


def _with_midpoints(axis: list[float]) -> list[float]:
    mids = [float(np.sqrt(a * b)) for a, b in zip(axis[:-1], axis[1:])]
    return sorted(list(axis) + mids)


def refine_grid(grid: Grid) -> Grid:
    """The shipped grid with the geometric midpoint of every index_1 and index_2 segment added
    (7x7 -> 13x13); the shipped points stay a subset, for the comparison.

    Delay is curved in input slew and in load at slow inputs and small loads (the output moves
    before the input reaches its threshold).  Measured on inv_1 (rc): bilinear interpolation, as
    OpenSTA does it, between the shipped 7x7 points is off from ngspice by up to 6-7% at the
    points halfway between index values (39% where cell_fall passes near zero); between 13x13
    points by at most 2.2% (1.8 ps where cell_fall passes near zero)."""
    return Grid(_with_midpoints(grid.slews), _with_midpoints(grid.loads))


@dataclass
class Setting:
    """Stop time, maximum step (for the output edge), and how many equal segments the input
    ramp is written in: each segment end is a breakpoint, so while the input moves the step
    is at most ramp / ramp_segments, without holding the whole run to that step."""
    tstop: float
    tmax: float
    ramp_segments: int = FIRST_STEPS


PROBE_WINDOW = 20e-9   # probes run this long after the input edge, with ngspice's own step control
PROBE_TMAX = PROBE_WINDOW / 100   # ngspice's own step control does the rest; probes only estimate


def probe_setting(ramp: float) -> Setting:
    """Probes only estimate delay and output edge, to set the sweep's windows and steps."""
    return Setting(T0 + ramp + PROBE_WINDOW, PROBE_TMAX)


def sweep_setting(ramp: float, delay_est: float, edge_est: float) -> Setting:
    """Stop time and maximum step from the expected delay and output edge (0-100% time): the step is
    at most 1/FIRST_STEPS of the output edge, and of the input ramp while it moves (ramp breakpoints)."""
    edge_est = max(edge_est, 1e-12)
    tmax = edge_est / FIRST_STEPS
    tstop = T0 + ramp + 3.0 * (max(delay_est, 0.0) + edge_est) + 20e-12
    return Setting(tstop, tmax)


@dataclass
class PointSpec:
    """One transient of the sweep, with what it measures."""
    arc: int
    state: int
    related_pin: str
    pin: str
    timing_sense: str
    state_sense: str
    side: dict
    input_rising: bool
    i_slew: int
    i_load: int
    slew: float
    load: float
    setting: Setting
    grid: str = "liberty"   # "liberty": a point of our table; "shipped": the corner's own grid, for the comparison only

    def label(self, cell: str) -> str:
        side = ",".join(f"{p}={v}" for p, v in self.side.items())
        return (f"{cell} arc {self.related_pin}->{self.pin} {self.timing_sense} [{side}] "
                f"input {'rise' if self.input_rising else 'fall'} slew {self.slew:.4g} s load {self.load:.4g} F")


def _point(cp: CellPorts, header: kit.Header, ps: PointSpec, cell: str) -> deck.Point:
    vdd = header.vdd
    lo, hi = _slew_pcts(header, ps.input_rising)
    ramp = measure.ramp_time(ps.slew, lo, hi, header.slew_derate_from_library)
    v0, v1 = (0.0, vdd) if ps.input_rising else (vdd, 0.0)
    pwl = {p: _flat(vdd * v) for p, v in ps.side.items()}
    n = ps.setting.ramp_segments
    pwl[ps.related_pin] = ([(0.0, v0)] + [(T0 + ramp * k / n, v0 + (v1 - v0) * k / n) for k in range(n + 1)]
                           + [(T0 + ramp + 1.0, v1)])
    loads = {o: 0.0 for o in cp.outputs}
    loads[ps.pin] = ps.load
    ins, outs = cp.inputs, cp.outputs
    save = [f"v({deck.node(ps.related_pin, ins, outs)})", f"v({deck.node(ps.pin, ins, outs)})",
            f"i({deck.source(ps.related_pin)})"]
    return deck.Point(ps.label(cell), pwl, loads, "tran", ps.setting.tstop, ps.setting.tmax, save)


def _slew_pcts(header: kit.Header, rising: bool) -> tuple[float, float]:
    if rising:
        return header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise
    return header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall


def measure_point(cp: CellPorts, header: kit.Header, ps: PointSpec, plot, cell: str) -> dict:
    """Delay, output transition and input charge of one transient; raises naming the point."""
    vdd = header.vdd
    ins, outs = cp.inputs, cp.outputs
    t = plot["time"]
    vin = plot[f"v({deck.node(ps.related_pin, ins, outs)})"]
    vout = plot[f"v({deck.node(ps.pin, ins, outs)})"]
    iin = plot[f"i({deck.source(ps.related_pin)})"]
    out_rising = cells.output_rises(ps.state_sense, ps.input_rising)
    in_pct = header.input_threshold_pct_rise if ps.input_rising else header.input_threshold_pct_fall
    out_pct = header.output_threshold_pct_rise if out_rising else header.output_threshold_pct_fall
    lo, hi = _slew_pcts(header, out_rising)
    try:
        d = measure.delay(t, vin, vout, vdd, ps.input_rising, out_rising, in_pct, out_pct, after=T0)
        tr = measure.transition(t, vout, vdd, out_rising, lo, hi, header.slew_derate_from_library, after=T0)
        final = vdd if out_rising else 0.0
        t_settle = measure.settled_time(t, vout, final, SETTLE * vdd, after=T0)
    except measure.MeasureError as e:
        raise CharacterizeError(f"{ps.label(cell)}: {e}") from None
    lo_in, hi_in = _slew_pcts(header, ps.input_rising)
    ramp = measure.ramp_time(ps.slew, lo_in, hi_in, header.slew_derate_from_library)
    # input charge from the start of the input edge until the output has settled: the gate
    # charge plus the Miller charge the output's swing draws through the gate-drain overlap
    t_end = min(max(T0 + ramp, t_settle), float(t[-1]))
    q = measure.charge(t, -iin, 0.0, t_end)
    edge_time = tr * header.slew_derate_from_library * 100.0 / (hi - lo)
    return {"delay": d, "transition": tr, "out_rising": out_rising, "charge": q,
            "cin": abs(q) / vdd, "t_settle": t_settle,
            "step_ok": ps.setting.tmax * STEPS_PER_EDGE <= edge_time
            and ps.setting.ramp_segments >= STEPS_PER_EDGE,
            "edge_time": edge_time, "ramp": ramp}


def sweep_specs(cp: CellPorts, header: kit.Header, arcs: list[cells.Arc], grids: dict,
                grid: str = "liberty") -> list[PointSpec]:
    """Every (arc, side state, input edge, slew, load) of the grids, with a first step setting."""
    specs = []
    for ai, a in enumerate(arcs):
        g = grids[(a.pin, a.related_pin)]
        for si, (side, sense) in enumerate(zip(a.side_states, a.state_senses)):
            for rising in (True, False):
                for i, slew in enumerate(g.slews):
                    ramp = measure.ramp_time(slew, *_slew_pcts(header, rising), header.slew_derate_from_library)
                    for j, load in enumerate(g.loads):
                        specs.append(PointSpec(ai, si, a.related_pin, a.pin, a.timing_sense, sense, side,
                                               rising, i, j, slew, load, probe_setting(ramp), grid))
    return specs


def run_points(cp, header, netlist, kind, specs, workdir, name, log=print):
    points = [_point(cp, header, s, cp.cell) for s in specs]

    def progress(done, total):
        log(f"{cp.cell} ({kind}): {name}: {done}/{total} points")
    return ngspice.run(_session(cp, header, netlist, kind, points), workdir, name, progress=progress)


def _estimate(cp, header, netlist, kind, specs, workdir, stats, log, tolerate: bool = False) -> None:
    """Probe the four grid corners of every (arc, state, edge) and set each point's stop time and
    step from the bilinear estimate of its delay and output edge."""
    groups: dict = {}
    for s in specs:
        groups.setdefault((s.arc, s.state, s.input_rising), []).append(s)
    probes = []
    for key, g in groups.items():
        i_max = max(x.i_slew for x in g)
        j_max = max(x.i_load for x in g)
        probes += [x for x in g if x.i_slew in (0, i_max) and x.i_load in (0, j_max)]
    res = run_points(cp, header, netlist, kind, probes, workdir, "probe", log)
    stats["transients"] += len(probes)
    stats["ngspice_seconds"] += res.seconds
    stats["sessions"] += 1
    est = {}
    for ps, plot in zip(probes, res.plots):
        try:
            m = measure_point(cp, header, ps, plot, cp.cell)
        except CharacterizeError:
            if not tolerate:
                raise
            continue   # no edge: its group keeps the long probe window, and its points say so
        est[(ps.arc, ps.state, ps.input_rising, ps.i_slew, ps.i_load)] = (m["delay"], m["edge_time"])
    for key, g in groups.items():
        i_max = max(x.i_slew for x in g)
        j_max = max(x.i_load for x in g)
        s0, s1 = g[0].slew, next(x.slew for x in g if x.i_slew == i_max)
        c0, c1 = g[0].load, next(x.load for x in g if x.i_load == j_max)
        for x in g:
            u = (x.slew - s0) / (s1 - s0) if s1 > s0 else 0.0
            v = (x.load - c0) / (c1 - c0) if c1 > c0 else 0.0
            corners4 = [key + (i, j) for i, j in ((0, 0), (i_max, 0), (0, j_max), (i_max, j_max))]
            if not all(c in est for c in corners4):
                continue
            vals = [est[c] for c in corners4]
            w = [(1 - u) * (1 - v), u * (1 - v), (1 - u) * v, u * v]
            d = sum(wi * val[0] for wi, val in zip(w, vals))
            e = sum(wi * val[1] for wi, val in zip(w, vals))
            x.setting = sweep_setting(point_ramp(header, x), d, e)
    log(f"{cp.cell} ({kind}): probe: {len(probes)} points in {res.seconds:.1f} s of ngspice")


def point_ramp(header: kit.Header, ps: PointSpec) -> float:
    return measure.ramp_time(ps.slew, *_slew_pcts(header, ps.input_rising), header.slew_derate_from_library)


def _keep_partial(rows: list, workdir: Path, log) -> None:
    """Before a failure propagates, keep what was measured (workdir/partial.csv)."""
    done = [r for r in rows if r is not None]
    if done:
        pd.DataFrame(done).to_csv(workdir / "partial.csv", index=False)
        log(f"kept {len(done)} measured points in {workdir / 'partial.csv'}")


def _row(ps: PointSpec) -> dict:
    return {"pin": ps.pin, "related_pin": ps.related_pin, "timing_sense": ps.timing_sense,
            "arc": ps.arc, "state": ps.state, "state_sense": ps.state_sense,
            "side": json.dumps(ps.side, sort_keys=True),
            "input_rising": ps.input_rising, "i_slew": ps.i_slew, "i_load": ps.i_load,
            "slew": ps.slew, "load": ps.load, "tmax": ps.setting.tmax, "tstop": ps.setting.tstop,
            "grid": ps.grid}


def sweep(cp: CellPorts, header: kit.Header, netlist: Path, kind: str, arcs: list[cells.Arc],
          grids: dict, workdir: Path, log=print, compare_grids: dict | None = None) -> tuple[pd.DataFrame, dict]:
    """All points of all arcs of the grids (and of compare_grids, rows marked grid="shipped")."""
    specs = sweep_specs(cp, header, arcs, grids)
    if compare_grids:
        specs += sweep_specs(cp, header, arcs, compare_grids, grid="shipped")
    log(f"{cp.cell} ({kind}): {len(arcs)} arcs, {len(specs)} transients")
    return run_specs(cp, header, netlist, kind, specs, workdir, log)


def run_specs(cp: CellPorts, header: kit.Header, netlist: Path, kind: str, specs: list[PointSpec],
              workdir: Path, log=print, record_failures: bool = False) -> tuple[pd.DataFrame, dict]:
    """Probe, then run every point; a point whose step or stop time was wrong is rerun, refined
    (twice at most).  A point that still shows no output edge raises, or with record_failures is
    kept with delay NaN and the reason (a check of someone else's claim records, never defaults)."""
    stats = {"transients": 0, "ngspice_seconds": 0.0, "sessions": 0}
    _estimate(cp, header, netlist, kind, specs, workdir, stats, log, tolerate=record_failures)
    rows: list[dict | None] = [None] * len(specs)
    todo = list(range(len(specs)))
    for attempt in range(3):
        if not todo:
            break
        name = "sweep" if attempt == 0 else f"refine{attempt}"
        res = run_points(cp, header, netlist, kind, [specs[k] for k in todo], workdir, name, log)
        stats["transients"] += len(todo)
        stats["ngspice_seconds"] += res.seconds
        stats["sessions"] += 1
        again = []
        for k, plot in zip(todo, res.plots):
            ps = specs[k]
            try:
                m = measure_point(cp, header, ps, plot, cp.cell)
            except CharacterizeError as e:
                if attempt == 2 and record_failures:
                    rows[k] = {**_row(ps), "delay": np.nan, "transition": np.nan, "failure": str(e)}
                    continue
                if attempt == 2:
                    _keep_partial(rows, workdir, log)
                    raise
                ps.setting = Setting(ps.setting.tstop * 4, ps.setting.tmax, ps.setting.ramp_segments)
                again.append(k)
                continue
            if not m["step_ok"]:
                if attempt == 2:
                    _keep_partial(rows, workdir, log)
                    raise CharacterizeError(f"{ps.label(cp.cell)}: step {ps.setting.tmax:.3g} s still coarse "
                                            f"for an output edge of {m['edge_time']:.3g} s")
                ps.setting = Setting(ps.setting.tstop, m["edge_time"] / FIRST_STEPS, ps.setting.ramp_segments)
                again.append(k)
                continue
            rows[k] = {**_row(ps), **{k2: v for k2, v in m.items() if k2 not in ("step_ok",)}}
        log(f"{cp.cell} ({kind}): {name}: {len(todo) - len(again)}/{len(todo)} points measured"
            f" in {res.seconds:.1f} s of ngspice")
        todo = again
    return pd.DataFrame(rows), stats


# --- one cell, end to end -----------------------------------------------------------

def out_dir(build: Path, lib: str, corner: str, kind: str) -> Path:
    """build/lib/<lib>__<corner>/ for the extracted (rc) netlists, .../<lib>__<corner>.<kind>/ otherwise."""
    suffix = "" if kind == "rc" else f".{kind}"
    return Path(build) / "lib" / f"{lib}__{corner}{suffix}"


def _log(msg: str) -> None:
    print(msg, flush=True)


REFERENCE_CORNER = kit.DEFAULT_CORNER   # every corner's tables use this corner's shipped grid


def liberty_grids(cell: str, lib: str, corner: str, arcs: list[cells.Arc], shipped: dict,
                  header: kit.Header) -> tuple[dict, dict | None]:
    """Per arc, the index grid of our tables and, where it differs, the corner's shipped grid.

    Our tables at every corner use the reference corner's shipped grid (refined), so that one
    cell has the same index_1/index_2 at every corner and OpenSTA reads the corners side by side.
    The kit's ss and ff grids differ (ss slews reach further, loads differ a little), so at those
    corners the shipped points are run as well, for the comparison only (add_compare_tables)."""
    own = {(a.pin, a.related_pin): shipped_grid(shipped, a.pin, a.related_pin, header) for a in arcs}
    ref = own
    if corner != REFERENCE_CORNER:
        try:
            ref_shipped = kit.shipped_cell(cell, lib, REFERENCE_CORNER)
        except kit.KitError as e:
            raise CharacterizeError(f"{cell}: no shipped table at the reference corner {REFERENCE_CORNER} "
                                    f"gives the common index grid ({e})") from None
        ref_header = kit.header(lib, REFERENCE_CORNER)
        ref = {k: shipped_grid(ref_shipped, k[0], k[1], ref_header) for k in own}
    grids = {k: refine_grid(g) for k, g in ref.items()} if REFINE else dict(ref)
    differ = {k: g for k, g in own.items() if not (_on(g.slews, grids[k].slews) and _on(g.loads, grids[k].loads))}
    return grids, (differ or None)


def _on(axis: list[float], ours: list[float]) -> bool:
    """Is every value of axis on ours (relative 1e-6)?"""
    o = np.asarray(ours, float)
    return all(np.isclose(o, x, rtol=1e-6, atol=0).any() for x in axis)


def add_compare_tables(model: dict, arcs: list[cells.Arc], compare_grids: dict, rows: pd.DataFrame) -> None:
    """Tables measured on the corner's shipped grid, beside our own (model "compare_tables"); the
    Liberty writer never sees them, compare.point_errors reads them."""
    from .tables import grid_tables
    for ai, a in enumerate(arcs):
        g = compare_grids.get((a.pin, a.related_pin))
        if g is None:
            continue
        tg = next(t for t in model["pins"][a.pin]["timing"]
                  if t["related_pin"] == a.related_pin and t["timing_sense"] == a.timing_sense
                  and t.get("when") == a.when)
        tg["compare_tables"] = grid_tables(rows[rows.arc == ai], g, f"{model['name']} {a.name}")


def characterize_cell(cell: str, lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER,
                      kind: str = "rc", build: Path | str = "build", log=_log) -> dict:
    """Netlist -> logic -> arcs -> sweep -> cell model; writes <cell>.json, <cell>.lib,
    <cell>.points.csv and <cell>.stats.json into out_dir and returns the model."""
    from .liberty import write as lw
    from .netlist import extract, netlist_path
    from .tables import cell_model, pg_pin_types, save

    t_start = time.perf_counter()
    build = Path(build)
    header = kit.header(lib, corner)
    try:
        shipped = kit.shipped_cell(cell, lib, corner)
    except kit.KitError:
        shipped = None
    netlist = netlist_path(cell, kind, build, lib)
    if not netlist.is_file():
        extract(cell, netlist.parent, lib)
    cp = cell_ports(cell, netlist, header)
    work = build / "work" / f"{lib}__{corner}" / kind / cell
    lg = logic(cp, header, netlist, kind, work)
    functions = {o: cells.minimal_sop(cp.inputs, {k for k, v in lg["tables"][o].items() if v}) for o in cp.outputs}
    if shipped:
        for o in cp.outputs:
            ref = shipped["pins"].get(o, {}).get("function")
            try:
                same = not ref or cells.same_function(cp.inputs, functions[o], ref)
            except cells.CellError as e:
                raise CharacterizeError(f"{cell}: the shipped function of {o} ({ref}) is not a function of the "
                                        f"inputs {cp.inputs}: a sequential cell, which jaggedpin does not "
                                        f"characterise ({e})") from None
            if not same:
                raise CharacterizeError(f"{cell} ({kind}): measured function {o} = {functions[o]} differs "
                                        f"from the shipped {ref}")
    if shipped is None:
        raise CharacterizeError(f"{cell}: no shipped table gives the index grid at {lib} {corner}")
    arcs = plan_arcs(cp, lg["tables"], shipped)
    grids, compare_grids = liberty_grids(cell, lib, corner, arcs, shipped, header)
    rows, stats = sweep(cp, header, netlist, kind, arcs, grids, work, log, compare_grids)
    devices = spicefile.devices(netlist)
    own = rows[rows.grid == "liberty"]
    model = cell_model(cell, kit.layout_area(cell, lib), cp, functions, arcs, grids, own,
                       pg_pin_types(devices, cp.pg_pins))
    if compare_grids:
        add_compare_tables(model, arcs, compare_grids, rows[rows.grid == "shipped"])
    model["netlist"] = kind
    out = out_dir(build, lib, corner, kind)
    rows.insert(0, "cell", cell)
    rows.insert(1, "netlist", kind)
    out.mkdir(parents=True, exist_ok=True)
    rows.to_csv(out / f"{cell}.points.csv", index=False)
    save(model, out / f"{cell}.json")
    name = lw.library_name(header) + ("" if kind == "rc" else f"_{kind}")
    lw.write_library([model], header, out / f"{cell}.lib", name)
    stats.update(peak_rss_mb_python=resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
                 peak_rss_mb_ngspice=resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024)
    stats.update(cell=cell, netlist=kind, corner=corner, library=lib,
                 ngspice_seconds=stats["ngspice_seconds"] + lg["seconds"], sessions=stats["sessions"] + 1,
                 wall_seconds=time.perf_counter() - t_start, arcs=len(arcs))
    (out / f"{cell}.stats.json").write_text(json.dumps(stats, indent=1))
    log(f"{cell} ({kind}): done in {stats['wall_seconds']:.1f} s, {stats['ngspice_seconds']:.1f} s in ngspice")
    return model
