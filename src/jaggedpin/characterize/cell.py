"""One cell, one corner, one netlist, end to end: ports -> logic (DC truth table) -> every measurement
kind that applies (arcs.KINDS) -> the cell model -> <cell>.json, <cell>.lib, points and stats."""
from __future__ import annotations

import json
import resource
import time
from pathlib import Path

import pandas as pd

from .. import kit, paths
from ..errors import error_text
from ..arcs import KINDS
from ..liberty import write as lw
from ..model import Cell, PgPin, Pin, save
from ..netlist import extract, netlist_path, spicefile, write_plain
from ..model import function as fn
from ..model.limits import LimitError, set_limits
from . import sequential
from .logic import functions, logic, three_state_conditions
from .ports import (CharacterizeError, antenna_diode_type, bias_pins, cell_ports, pg_pin_types, power_down_function,
                    related_supplies)
from .runner import Context, Stats, log_print, run
from ..files import keep_last, worker, write_atomic


def characterize_cell(cell: str, lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER,
                      kind: str = "rc", build: Path | str = "build", log=log_print) -> Cell:
    """Netlist -> logic -> kinds -> cell model; writes <cell>.json, <cell>.lib, <cell>.points.csv and
    <cell>.stats.json into paths.out_dir and returns the model.  `kind` is the netlist kind.
    A failure leaves <cell>.error.json (cell, netlist, error, seconds) for the library report."""
    out = paths.out_dir(Path(build), lib, corner, kind)
    err_file = out / f"{cell}.error.json"
    t_start = time.perf_counter()
    try:
        model = _characterize(cell, lib, corner, kind, Path(build), log, t_start)
    except Exception as e:   # recorded whatever it is (a bug too), then raised unchanged
        out.mkdir(parents=True, exist_ok=True)
        err_file.write_text(json.dumps({"cell": cell, "netlist": kind, "corner": corner, "library": lib,
                                        "error": error_text(e), "seconds": time.perf_counter() - t_start}, indent=1))
        raise
    err_file.unlink(missing_ok=True)
    return model


def _check_swing(cell: str, kind: str, header, supplies: dict[str, tuple[str, str]]) -> None:
    """Every deck drives inputs and reads outputs between 0 and the header's vdd: refuse a pin whose
    related supplies (a level shifter's LOWLVPWR or VPWRIN) sit at other voltages in this corner."""
    vm = header.voltage_map
    off = {p: (pw, gn) for p, (pw, gn) in supplies.items()
           if abs(vm[pw] - header.vdd) > 1e-9 or abs(vm[gn]) > 1e-9}
    if off:
        raise CharacterizeError(f"{cell} ({kind}): pins {sorted(off)} relate to supplies "
                                f"{ {s: vm[s] for pair in off.values() for s in pair} } other than 0 and "
                                f"{header.vdd} V at {header.corner}: swings between two supply levels are not "
                                f"characterised yet")


def _characterize(cell: str, lib: str, corner: str, kind: str, build: Path, log, t_start: float) -> Cell:
    build = Path(build)
    header = kit.header(lib, corner)
    try:
        shipped = kit.shipped_cell(cell, lib, corner)
    except kit.KitError:
        shipped = None
    sequential.refuse_unbuilt(cell, shipped)
    netlist = netlist_path(cell, kind, build, lib)
    if not netlist.is_file():   # the plain kind needs no Magic run
        (write_plain if kind == "plain" else extract)(cell, netlist.parent, lib)
    cp = cell_ports(cell, netlist, header)
    devices = spicefile.devices(netlist)
    pg_types = pg_pin_types(devices, cp.pg_pins, kit.lef_pins(cell, lib))
    supplies = related_supplies(cell, devices, cp, pg_types)
    _check_swing(cell, kind, header, supplies)
    work = paths.work_dir(build, lib, corner, kind, cell) / worker()   # one run folder per worker
    ff, walk_seconds, peaks = None, 0.0, []      # peaks: the sessions' own ngspice peaks before the arcs'
    if sequential.feedback(devices, cp.pg_pins):   # it may store a state: walk it (characterize.sequential)
        try:
            ff, walk_seconds, walk_peak = sequential.behaviour(cp, header, netlist, kind, work)
            peaks.append(walk_peak)
        except CharacterizeError:
            if shipped is None or shipped.sequential:
                raise
            logic(cp, header, netlist, kind, work)   # a cell the kit ships combinational: its DC states
            raise                                    # name a broken netlist better (pulled up and down)
    if ff is not None:
        differs = sequential.same_ff(cp.inputs, ff, shipped) if shipped is not None else None
        if differs:
            raise CharacterizeError(f"{cell} ({kind}): measured ff ({ff.ff.clocked_on}, next_state {ff.ff.next_state}, "
                                    f"{ff.functions}) differs from the shipped one: {differs}")
        tables, funcs, logic_seconds = {}, dict(ff.functions), walk_seconds
    else:
        if shipped is not None and shipped.sequential:
            raise CharacterizeError(f"{cell} ({kind}): the shipped Liberty has a {shipped.sequential} group but the "
                                    f"cell's own transients show no stored state")
        lg = logic(cp, header, netlist, kind, work)
        tables, funcs = lg["tables"], functions(cp, lg["tables"], shipped, kind)
        logic_seconds = lg["seconds"] + walk_seconds
        peaks.append(lg["peak_rss"])
    ctx = Context(cp, header, netlist, kind, work, log, lib, corner, tables, funcs, shipped, ff)

    bias = bias_pins(devices, pg_types)
    model = Cell(cell, kit.layout_area(cell, lib), netlist=kind,
                 pg_pins={p: PgPin(t, p, *bias[p]) for p, t in pg_types.items()},
                 antenna_diode_type=antenna_diode_type(devices, cp, pg_types),
                 cell_footprint=shipped.cell_footprint if shipped is not None else None)
    for p in cp.inputs:
        model.pins[p] = Pin(p, "input", related_power_pin=supplies[p][0], related_ground_pin=supplies[p][1],
                            clock=False)
    for o in cp.outputs:
        model.pins[o] = Pin(o, "output", ctx.functions[o], related_power_pin=supplies[o][0],
                            related_ground_pin=supplies[o][1],
                            power_down_function=power_down_function(ctx.functions[o], *supplies[o]))
    for o, cond in three_state_conditions(cp, tables).items():
        ref = shipped.pins[o].three_state if shipped is not None and o in shipped.pins else None
        if ref and not fn.same_function(cp.inputs, cond, ref):
            raise CharacterizeError(f"{cell} ({kind}): measured three_state of {o} = {cond} differs from the shipped {ref}")
        model.pins[o].three_state = cond
        ctx.own_capacitance[o] = None     # measured by pin_capacitance before any table point (arcs.KINDS)

    applicable = [k for k in KINDS if k.applies(ctx)]
    stats, frames, n_arcs, refined = Stats(), [], 0, []
    for peak in peaks:      # the walk's and the logic session's ngspice peaks count with the arcs'
        stats.add_peak(peak)
    for k in applicable:
        if k.on:
            continue
        observers = [o for o in applicable if k.name in o.on]
        plan = k.plan(ctx)
        rows, _ = run(ctx, k, plan.specs, observers, stats=stats)
        if hasattr(k, "refine"):   # each table's index refined where interpolation needs it
            rows = k.refine(ctx, plan, rows, lambda specs, name: run(ctx, k, specs, observers, stats=stats,
                                                                     prepared=True, name=name)[0])
            refined += plan.info.get("refinement", [])
        for b in [k] + observers:
            b.build(ctx, plan, rows, model)
        ctx.own_capacitance.update({o: model.pins[o].edge_capacitances() for o in ctx.own_capacitance
                                    if model.pins[o].capacitance is not None})
        n_arcs += len(plan.info.get("arcs", []))
        frames.append(rows.assign(measurement=k.name))

    unmeasured = [p for p in cp.inputs + list(ctx.own_capacitance) if model.pins[p].capacitance is None]
    if unmeasured:
        raise CharacterizeError(f"{cell} ({kind}): no kind measured the capacitance of {unmeasured}")
    try:        # read off the finished tables by the kit's rule (model.limits; README, "Pin limits")
        set_limits(model, header.default_max_transition)
    except LimitError as e:
        raise CharacterizeError(f"{cell} ({kind}): {e}") from None
    out = paths.out_dir(build, lib, corner, kind)
    out.mkdir(parents=True, exist_ok=True)
    rows = pd.concat(frames, ignore_index=True) if frames else pd.DataFrame()
    rows.insert(0, "cell", cell)
    rows.insert(1, "netlist", kind)
    write_atomic(out / f"{cell}.points.csv", rows.to_csv(index=False))
    save(model, out / f"{cell}.json")
    name = lw.library_name(header) + ("" if kind == "rc" else f"_{kind}")
    lw.write_library([model], header, out / f"{cell}.lib", name)
    st = {"transients": stats.transients, "time_points": stats.time_points,
          "ngspice_seconds": stats.ngspice_seconds + logic_seconds,
          "sessions": stats.sessions + 1,
          # this worker's own peak (its whole life, KiB on Linux); each ngspice's own, measured by
          # sim.runner's launcher (RUSAGE_CHILDREN would read at least this process's peak)
          "peak_rss_mb_python": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024,
          "peak_rss_mb_ngspice": stats.peak_rss_ngspice / 2**20,
          "cell": cell, "netlist": kind, "corner": corner, "library": lib,
          "wall_seconds": time.perf_counter() - t_start, "arcs": n_arcs, "refinement": refined}
    write_atomic(out / f"{cell}.stats.json", json.dumps(st, indent=1))
    keep_last(work)
    log(f"{cell} ({kind}): done in {st['wall_seconds']:.1f} s, {st['ngspice_seconds']:.1f} s in ngspice")
    return model
