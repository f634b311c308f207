"""Logical effort from ngspice: tau and p_inv from an inverter fanout sweep, g and p per input pin
and output edge, held-out checks, and the fitted model as a file played back against direct runs.

Every cell pin is driven as in a chain of equal-effort stages: an ideal ramp -> shaper (m x inv_1)
-> driver (m x inv_1) -> the pin, the shaper and the driver each loaded to the same electrical
effort f as the cell (load f*Cin), so the pin sees the slew a chain at effort f gives (what
logical effort assumes).  Load points are fixed before any fit: train on TRAIN_F, check at HOLDOUT_F.
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

import numpy as np
import pandas as pd

from ... import kit, paths
from ...arcs.combinational import FIRST_STEPS, SETTLE, STEPS_PER_EDGE, T0
from ...characterize.logic import logic, plan_arcs
from ...characterize.ports import CellPorts, CharacterizeError, cell_ports
from ...characterize.runner import log_print
from ...model import Header
from ...model.function import output_rises
from ...netlist import extract, netlist_path, spicefile
from ...report import bounds
from ...sim import models, runner
from ...wave import measure
from ...wave.stimulus import slew_pcts

DRIVER = "inv_1"                       # the chain's stage (shaper, driver, fanout copies)
TRAIN_F = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
HOLDOUT_F = (5.0, 7.0, 10.0, 12.0, 16.0)   # fixed before fitting: 5, 7 inside, 10-16 beyond the training range
PLAYBACK_F = (1.5, 9.0, 14.0)          # never run before the model file is written
MID_F = 4.0                            # side-state choice and pin capacitance
TOLERANCE_PCT = bounds.EFFORT_HOLDOUT.value   # held-out worst error of the linear fit (report.bounds)
# 0-100% time of the ideal ramp into the shaper.  Two inverter stages reshape it before the pin:
# measured on inv_1 at f=4 (effort.md, "ramp"), doubling it moves the cell's delay by < 1%.
RAMP = 100e-12
FIRST_TSTOP = 3e-9                     # first window after the ramp when nothing is known yet
FIRST_TMAX = 1e-12                     # first maximum step when nothing is known yet

TEMPLATE = Path(__file__).with_name("effort.sp")

CELLS = ("inv_1", "inv_4", "nand2_8", "nand4_1", "nor3_2", "a21oi_1", "o21ai_2", "mux2i_1",
         "xnor2_1", "a2111oi_0")


class EffortError(CharacterizeError):
    """The effort flow cannot go on; the message names cell, pin and point."""


# --- the chain deck ------------------------------------------------------------------

@dataclass
class Bench:
    """What every deck of one cell needs: the cell and its netlist, the chain's cell, conditions."""
    cell: str
    kind: str
    netlist: Path
    cp: CellPorts
    driver: str
    driver_netlist: Path
    dp: CellPorts
    header: Header
    model_lib: Path
    section: str
    workdir: Path


def make_bench(cell: str, netlist: Path, kind: str, workdir: Path, lib: str = kit.DEFAULT_LIB,
               corner: str = kit.DEFAULT_CORNER, build: Path | str = "build") -> Bench:
    """The bench of a cell; the driver's netlist is the same kind as the cell's (extracted if missing)."""
    header = kit.header(lib, corner)
    driver = f"{lib}__{DRIVER}"
    dnet = netlist_path(driver, "rc" if kind.startswith("rc") else kind, build, lib)
    if not dnet.is_file():
        extract(driver, dnet.parent, lib)
    if not Path(netlist).is_file():
        raise EffortError(f"{cell}: no netlist {netlist}")
    cp, dp = cell_ports(cell, Path(netlist), header), cell_ports(driver, dnet, header)
    if len(dp.inputs) != 1 or len(dp.outputs) != 1:
        raise EffortError(f"{driver} is not a one-input, one-output stage ({dnet})")
    if cell == driver and Path(netlist).resolve() != dnet.resolve():
        raise EffortError(f"{cell}: the cell under test and the chain's driver are the same subckt but "
                          f"come from two netlists ({netlist}, {dnet})")
    section = kit.process_section(corner)
    used = {d.model for d in spicefile.devices(netlist)} | {d.model for d in spicefile.devices(dnet)}
    return Bench(cell, kind, Path(netlist).resolve(), cp, driver, dnet.resolve(), dp, header,
                 models.subset_library(section, used, paths.build_dir()), section, Path(workdir))


@dataclass
class Block:
    """One chain: ramp -> m shapers -> m drivers -> `pin` of a copy of the cell; the cell's output
    carries a capacitor, and with fanout > 0 also that many driver copies, each loaded by fanout_load."""
    name: str
    pin: str
    m: int
    fanout: int = 0
    fanout_load: float = 0.0


@dataclass
class Drive:
    """One block's part of a transient: which edge, under which side state, at which effort."""
    block: str
    pin: str
    side: dict
    input_rising: bool
    output: str
    out_rising: bool
    f: float
    cin: float            # the pin capacitance the load was set from (load = f * cin)
    load: float           # capacitor on the cell's output
    drv_extra: float      # capacitor on the driver's output, beside the pin
    sh_extra: float       # capacitor on the shaper's output, beside the m driver inputs
    tag: dict = field(default_factory=dict)
    ramp: float = RAMP    # 0-100% time of the ideal ramp into the shaper

    def label(self, cell: str) -> str:
        side = ",".join(f"{p}={v}" for p, v in self.side.items())
        return (f"{cell} pin {self.pin} [{side}] input {'rise' if self.input_rising else 'fall'} -> "
                f"{self.output} {'rise' if self.out_rising else 'fall'} f={self.f:g} load {self.load:.4g} F")


@dataclass
class Transient:
    """One transient: every listed drive switches at once (the blocks are independent circuits)."""
    label: str
    drives: list[Drive]
    tstop: float
    tmax: float


def _n(pin: str, block: str) -> str:
    return f"{block}_{pin.lower()}"


def _num(x: float) -> str:
    return f"{x:.9g}"


def _pwl(points) -> str:
    return " ".join(f"{_num(t)} {_num(v)}" for t, v in points)


def _ports(cp: CellPorts, mapping: dict) -> str:
    return " ".join(mapping.get(p, p.lower()) for p in cp.ports)


def _block_text(b: Bench, blk: Block) -> str:
    dp, cp, k = b.dp, b.cp, blk.name
    din, dout = dp.inputs[0], dp.outputs[0]
    lines = [f"* block {k}: chain into pin {blk.pin}, {blk.m} inverter(s) per stage, fanout copies {blk.fanout}",
             f"vramp_{k} ramp_{k} 0 PWL(0 0 1 0)"]
    for i in range(blk.m):
        lines.append(f"Xsh_{k}_{i} {_ports(dp, {din: f'ramp_{k}', dout: f'dri_{k}'})} {b.driver}")
    lines.append(f"csh_{k} dri_{k} 0 0")
    for i in range(blk.m):
        lines.append(f"Xdrv_{k}_{i} {_ports(dp, {din: f'dri_{k}', dout: f'dro_{k}'})} {b.driver}")
    lines.append(f"cdrv_{k} dro_{k} 0 0")
    lines.append(f"vsense_{k} dro_{k} {_n(blk.pin, k)} 0")
    for p in cp.inputs:
        if p != blk.pin:
            lines.append(f"vs_{k}_{p.lower()} {_n(p, k)} 0 PWL(0 0 1 0)")
    lines.append(f"XDUT_{k} {_ports(cp, {p: _n(p, k) for p in cp.inputs + cp.outputs})} {cp.cell}")
    for o in cp.outputs:
        lines.append(f"cl_{k}_{o.lower()} {_n(o, k)} 0 0")
    if blk.fanout:
        if len(cp.outputs) != 1:
            raise EffortError(f"{cp.cell}: fanout copies need a one-output cell")
        lines.append(f"vfo_{k} {_n(cp.outputs[0], k)} fin_{k} 0")   # measures the copies' charge
        for i in range(blk.fanout):
            lines.append(f"Xfo_{k}_{i} {_ports(dp, {din: f'fin_{k}', dout: f'fo_{k}_{i}'})} {b.driver}")
            lines.append(f"cfo_{k}_{i} fo_{k}_{i} 0 {_num(blk.fanout_load)}")
    return "\n".join(lines)


def _ramp(vdd: float, rising: bool, ramp: float) -> list[tuple[float, float]]:
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    n = FIRST_STEPS   # each segment end is a breakpoint: the step is bounded while the ramp moves
    return ([(0.0, v0)] + [(T0 + ramp * i / n, v0 + (v1 - v0) * i / n) for i in range(n + 1)]
            + [(T0 + ramp + 1.0, v1)])


def _saves(blk: Block, d: Drive) -> list[str]:
    fo = [f"i(vfo_{blk.name})"] if blk.fanout else []
    return [f"v({_n(d.pin, blk.name)})", f"v({_n(d.output, blk.name)})", f"i(vsense_{blk.name})"] + fo


def render(b: Bench, blocks: list[Block], transients: list[Transient]) -> str:
    """The deck text of one session (effort.sp beside this file): blocks, then one analysis per transient."""
    vdd = b.header.vdd
    pg = list(dict.fromkeys(b.cp.pg_pins + b.dp.pg_pins))
    supplies = "\n".join(f"v{p.lower()} {p.lower()} 0 {_num(b.header.voltage_map[p])}" for p in pg)
    includes = "\n".join(f'.include "{p}"' for p in dict.fromkeys([b.driver_netlist, b.netlist]))
    by_name = {blk.name: blk for blk in blocks}
    cmds: list[str] = []
    for i, tr in enumerate(transients):
        cmds += [f"* {tr.label}", f"alter {runner.MARKER} = {i}"]
        driven = {d.block: d for d in tr.drives}
        saves = []
        for blk in blocks:
            d = driven.get(blk.name)
            ramp = _ramp(vdd, d.input_rising, d.ramp) if d else [(0.0, 0.0), (1.0, 0.0)]
            cmds.append(f"alter @vramp_{blk.name}[pwl] = [ {_pwl(ramp)} ]")
            for p in b.cp.inputs:
                if p != blk.pin:
                    v = vdd * d.side[p] if d else 0.0
                    cmds.append(f"alter @vs_{blk.name}_{p.lower()}[pwl] = [ {_pwl([(0.0, v), (1.0, v)])} ]")
            if d:
                cmds.append(f"alter csh_{blk.name} = {_num(d.sh_extra)}")
                cmds.append(f"alter cdrv_{blk.name} = {_num(d.drv_extra)}")
                for o in b.cp.outputs:
                    cmds.append(f"alter cl_{blk.name}_{o.lower()} = {_num(d.load if o == d.output else 0.0)}")
                saves += _saves(by_name[d.block], d)
        cmds.append(f"tran {_num(tr.tmax)} {_num(tr.tstop)} 0 {_num(tr.tmax)}")
        cmds.append(f"write {{raw}} v({runner.MARKER_NODE}) {' '.join(saves)}")
        cmds.append("destroy all")
    return Template(TEMPLATE.read_text()).substitute(
        cell=b.cell, netlist_kind=b.kind, library=b.header.library, corner=b.header.corner,
        driver=b.driver, model_lib=b.model_lib, section=b.section, includes=includes,
        temperature=_num(b.header.temperature), options="method=gear reltol=1e-4", supplies=supplies,
        marker=runner.MARKER, marker_node=runner.MARKER_NODE,
        blocks="\n\n".join(_block_text(b, blk) for blk in blocks), commands="\n".join(cmds))


def run_deck(b: Bench, blocks: list[Block], transients: list[Transient], name: str, log=log_print) -> tuple[list, float]:
    """One ngspice batch session (sim.runner.run: every plot checked against its transient)."""
    def progress(done, total):
        log(f"{b.cell} ({b.kind}): effort {name}: {done}/{total} transients")
    res = runner.run(render(b, blocks, transients), b.workdir, name, labels=[t.label for t in transients],
                     what=f"{b.cell} ({b.kind})", progress=progress)
    return res.plots, res.seconds


# --- measuring one drive --------------------------------------------------------------

def measure_drive(b: Bench, blk: Block, d: Drive, plot, tmax: float) -> dict:
    """Delay (pin -> output at the header's thresholds), both transitions, the pin's charge."""
    h, vdd = b.header, b.header.vdd
    t = plot["time"]
    vin, vout = plot[f"v({_n(d.pin, blk.name)})"], plot[f"v({_n(d.output, blk.name)})"]
    iin = plot[f"i(vsense_{blk.name})"]
    in_pct = h.input_threshold_pct_rise if d.input_rising else h.input_threshold_pct_fall
    out_pct = h.output_threshold_pct_rise if d.out_rising else h.output_threshold_pct_fall
    try:
        t_in = measure.crossing(t, vin, vdd * in_pct / 100, d.input_rising, T0)
        delay = measure.delay(t, vin, vout, vdd, d.input_rising, d.out_rising, in_pct, out_pct, after=T0)
        tr_in = measure.transition(t, vin, vdd, d.input_rising, *slew_pcts(h, d.input_rising),
                                   h.slew_derate_from_library, after=T0)
        tr_out = measure.transition(t, vout, vdd, d.out_rising, *slew_pcts(h, d.out_rising),
                                    h.slew_derate_from_library, after=T0)
        s_out = measure.settled_time(t, vout, vdd if d.out_rising else 0.0, SETTLE * vdd, after=T0)
        s_in = measure.settled_time(t, vin, vdd if d.input_rising else 0.0, SETTLE * vdd, after=T0)
        # the pin's charge from the ramp's start until pin and output have settled: gate charge
        # plus the Miller charge the output's swing draws through the gate-drain overlap
        q = measure.charge(t, iin, T0, max(s_in, s_out))
        extra = {}
        if blk.fanout:
            # the copies' charge until the output crosses its threshold, per volt moved by then,
            # against their charge over the whole edge per vdd: how much of their capacitance the
            # driving cell has to move before its delay ends
            ifo = plot[f"i(vfo_{blk.name})"]
            moved = vdd * (out_pct / 100 if d.out_rising else 1 - out_pct / 100)
            extra = {"cload_to_threshold": abs(measure.charge(t, ifo, T0, t_in + delay)) / moved,
                     "cload_total": abs(measure.charge(t, ifo, T0, max(s_in, s_out))) / vdd}
    except measure.MeasureError as e:
        raise EffortError(f"{d.label(b.cell)}: {e}") from None

    def edge(tr, rising):
        lo, hi = slew_pcts(h, rising)
        return tr * h.slew_derate_from_library * 100.0 / (hi - lo)
    in_edge, out_edge = edge(tr_in, d.input_rising), edge(tr_out, d.out_rising)
    return {"delay": delay, "t_in": t_in, "input_transition": tr_in, "output_transition": tr_out,
            "in_edge": in_edge, "out_edge": out_edge, "cin_measured": abs(q) / vdd,
            "step_ok": tmax * STEPS_PER_EDGE <= min(in_edge, out_edge), **extra}


def _row(b: Bench, d: Drive, m: dict) -> dict:
    return {"cell": b.cell, "netlist": b.kind, "pin": d.pin, "output": d.output,
            "edge": "rise" if d.out_rising else "fall", "input_edge": "rise" if d.input_rising else "fall",
            "side": json.dumps(d.side, sort_keys=True), "f": d.f, "cin": d.cin, "load": d.load,
            **d.tag, **{k: v for k, v in m.items() if k != "step_ok"}}


def run_transients(b: Bench, blocks: list[Block], transients: list[Transient], name: str,
                   log=log_print) -> tuple[list[dict], float]:
    """Run, measure every drive; a transient with a step too coarse for an edge, or too short for
    its output to settle, is rerun refined (twice at most), then it raises naming the point."""
    by_name = {blk.name: blk for blk in blocks}
    rows: list[list[dict] | None] = [None] * len(transients)
    todo, seconds = list(range(len(transients))), 0.0
    for attempt in range(3):
        if not todo:
            break
        nm = name if attempt == 0 else f"{name}_refine{attempt}"
        plots, s = run_deck(b, blocks, [transients[k] for k in todo], nm, log)
        seconds += s
        again = []
        for k, plot in zip(todo, plots):
            tr = transients[k]
            try:
                ms = [measure_drive(b, by_name[d.block], d, plot, tr.tmax) for d in tr.drives]
            except EffortError:
                if attempt == 2:
                    raise
                tr.tstop = T0 + 4 * (tr.tstop - T0)
                again.append(k)
                continue
            if not all(m["step_ok"] for m in ms):
                if attempt == 2:
                    raise EffortError(f"{tr.label}: step {tr.tmax:.3g} s still coarse for its edges")
                tr.tmax = min(min(m["in_edge"], m["out_edge"]) for m in ms) / FIRST_STEPS
                again.append(k)
                continue
            rows[k] = [_row(b, d, m) for d, m in zip(tr.drives, ms)]
        todo = again
    log(f"{b.cell} ({b.kind}): effort {name}: {len(transients)} transients in {seconds:.1f} s of ngspice")
    return [r for rs in rows for r in rs], seconds


def pack(drives_by_block: dict[str, list[Drive]], settings, label: str) -> list[Transient]:
    """Transient k switches the k-th drive of every block at once; settings(drive) -> (tstop, tmax)."""
    n = max(len(v) for v in drives_by_block.values())
    out = []
    for k in range(n):
        ds = [v[k] for v in drives_by_block.values() if k < len(v)]
        st = [settings(d) for d in ds]
        out.append(Transient(f"{label} #{k}: " + "; ".join(f"{d.pin} f={d.f:g} in "
                                                          f"{'rise' if d.input_rising else 'fall'}" for d in ds),
                             ds, max(s[0] for s in st), min(s[1] for s in st)))
    return out


def _first_setting(d: Drive) -> tuple[float, float]:
    return T0 + d.ramp + FIRST_TSTOP, FIRST_TMAX


def chain_drive(blk: Block, pin: str, side: dict, rising: bool, output: str, out_rising: bool,
                f: float, cin: float, cinv: float, tag: dict | None = None, f_chain: float | None = None) -> Drive:
    """A drive at effort f: load f*cin on the output; driver and shaper (m inverters of input
    capacitance cinv each) loaded to f_chain (default f) times their input capacitance."""
    fc = f if f_chain is None else f_chain
    drv = fc * blk.m * cinv - cin
    if drv < -1e-18:
        raise EffortError(f"pin {pin}: {blk.m} driver(s) at f={fc:g} cannot be loaded to effort f: "
                          f"pin {cin:.3g} F > {fc * blk.m * cinv:.3g} F")
    return Drive(blk.name, pin, side, rising, output, out_rising, f, cin, f * cin, max(drv, 0.0),
                 (fc - 1.0) * blk.m * cinv, dict(tag or {}))


def drivers_for(cin: float, cinv: float, f_min: float) -> int:
    """Inverters per stage so that the driver at the smallest f still carries no less than the pin."""
    return max(1, math.ceil(cin / (f_min * cinv) - 1e-9))


# --- one cell: states, pin capacitance, the f sweep -------------------------------------

def sensitising_states(b: Bench) -> dict[tuple[str, str, bool], list[tuple[dict, bool]]]:
    """(pin, output, output rises) -> [(side state, input rises)] from the cell's own truth table."""
    lg = logic(b.cp, b.header, b.netlist, b.kind, b.workdir)
    out: dict = {}
    for a in plan_arcs(b.cp, lg["tables"], None):
        for side, sense in zip(a.side_states, a.state_senses):
            for rising in (True, False):
                key = (a.related_pin, a.pin, output_rises(sense, rising))
                out.setdefault(key, []).append((side, rising))
    return out


def cell_sweep(b: Bench, cinv: float | None, fs=TRAIN_F + HOLDOUT_F, log=log_print) -> dict:
    """Pin capacitance, the slowest sensitising state per (pin, output edge) at f=MID_F, and the
    delay at every f.  cinv (the driver's input capacitance) None: the cell is the driver itself."""
    t_start = time.perf_counter()
    states = sensitising_states(b)
    pins = b.cp.inputs
    seconds = 0.0
    # A: pin charge with a bare driver and no load, to size the chain (first state, both edges)
    blocks = [Block(f"b{i}", p, 1) for i, p in enumerate(pins)]
    drives = {}
    for blk in blocks:
        side0 = next(cand[0][0] for k, cand in states.items() if k[0] == blk.pin)
        drives[blk.name] = [Drive(blk.name, blk.pin, side, rising, out, out_rising, 0.0, 0.0, 0.0, 0.0, 0.0,
                                  {"pass": "A"})
                            for (pin, out, out_rising), cand in states.items() if pin == blk.pin
                            for side, rising in cand if side == side0]
    rows_a, s = run_transients(b, blocks, pack(drives, _first_setting, f"{b.cell} pin charge"), "effort_a", log)
    seconds += s
    cin_a = pd.DataFrame(rows_a).groupby("pin").cin_measured.mean().to_dict()
    cinv_a = cinv if cinv is not None else cin_a[b.dp.inputs[0]]
    # B: every sensitising state at f=MID_F: the slowest per (pin, output edge), and the pin's Cin
    blocks = [Block(f"b{i}", p, drivers_for(cin_a[p], cinv_a, min(fs))) for i, p in enumerate(pins)]
    drives = {blk.name: [] for blk in blocks}
    for blk in blocks:
        for (pin, out, out_rising), cand in states.items():
            if pin != blk.pin:
                continue
            for side, rising in cand:
                drives[blk.name].append(chain_drive(blk, pin, side, rising, out, out_rising, MID_F, cin_a[pin],
                                                    cinv_a, {"pass": "B"}))
    rows_b, s = run_transients(b, blocks, pack(drives, _first_setting, f"{b.cell} states"), "effort_b", log)
    seconds += s
    rb = pd.DataFrame(rows_b)
    chosen = rb.loc[rb.groupby(["pin", "output", "edge"]).delay.idxmax()]
    cin = chosen.groupby("pin").cin_measured.mean().to_dict()
    if cinv is None:
        cinv = cin[b.dp.inputs[0]]
    # C: the sweep at every f, chosen state only
    blocks = [Block(f"b{i}", p, drivers_for(cin[p], cinv, min(fs))) for i, p in enumerate(pins)]
    est = {}
    drives = {blk.name: [] for blk in blocks}
    for blk in blocks:
        for r in chosen[chosen.pin == blk.pin].itertuples():
            side = json.loads(r.side)
            for f in fs:
                d = chain_drive(blk, blk.pin, side, r.input_edge == "rise", r.output, r.edge == "rise", f,
                                cin[blk.pin], cinv, {"pass": "C", "set": "train" if f in TRAIN_F else "holdout"})
                est[id(d)] = r
                drives[blk.name].append(d)
        drives[blk.name].sort(key=lambda d: (d.f, d.out_rising))

    def setting(d: Drive):
        r = est[id(d)]
        s = (1.5 + d.f) / (1.5 + MID_F)   # delays and edges grow about as (p + f)
        return (T0 + s * (r.t_in - T0 + 3 * (r.delay + r.out_edge)) + 50e-12,
                s * min(r.in_edge, r.out_edge) / FIRST_STEPS)
    rows_c, s = run_transients(b, blocks, pack(drives, setting, f"{b.cell} sweep"), "effort_c", log)
    seconds += s
    return {"cell": b.cell, "kind": b.kind, "cin": cin, "cin_first": cin_a, "cinv": cinv,
            "m": {blk.pin: blk.m for blk in blocks}, "states": rb, "points": pd.DataFrame(rows_c),
            "ngspice_seconds": seconds, "wall_seconds": time.perf_counter() - t_start}


def fanout_sweep(b: Bench, cinv: float, capacitive: pd.DataFrame, fs=TRAIN_F + HOLDOUT_F,
                 log=log_print) -> pd.DataFrame:
    """The driver cell loaded by f copies of itself (each copy loaded by f*cinv), every f in one
    transient per edge (one block per f); stop time and step from the capacitive sweep's points."""
    if b.cell != b.driver:
        raise EffortError(f"{b.cell}: the fanout sweep is for the chain's own inverter {b.driver}")
    pin, out = b.cp.inputs[0], b.cp.outputs[0]
    fis = [f for f in fs if float(f).is_integer()]
    blocks = [Block(f"f{int(f)}", pin, 1, int(f), f * cinv) for f in fis]
    drives = {blk.name: [] for blk in blocks}
    for blk, f in zip(blocks, fis):
        for rising in (True, False):
            d = chain_drive(blk, pin, {}, rising, out, not rising, f, cinv, cinv,
                            {"pass": "fanout", "set": "train" if f in TRAIN_F else "holdout"})
            d.load = 0.0    # the load is the copies
            drives[blk.name].append(d)
    c = capacitive
    window = float((c.t_in - T0 + 3 * (c.delay + c.out_edge)).max())
    step = float(c[["in_edge", "out_edge"]].min().min()) / FIRST_STEPS
    rows, _ = run_transients(b, blocks, pack(drives, lambda d: (T0 + window + 50e-12, step),
                                             f"{b.cell} fanout copies"), "effort_fanout", log)
    return pd.DataFrame(rows)


def ramp_sensitivity(b: Bench, cinv: float, log=log_print) -> dict:
    """The cell's delay at f=MID_F with the ideal ramp at RAMP and at 2*RAMP: how much of the
    ideal source's shape the two inverter stages leave at the pin."""
    pin, out = b.cp.inputs[0], b.cp.outputs[0]
    blk = Block("b0", pin, 1)
    res = {}
    for k, ramp in enumerate((RAMP, 2 * RAMP)):
        ds = [chain_drive(blk, pin, {}, r, out, not r, MID_F, cinv, cinv) for r in (True, False)]
        for d in ds:
            d.ramp = ramp
        rows, _ = run_transients(b, [blk], pack({"b0": ds}, _first_setting, f"{b.cell} ramp {ramp:g}"),
                                 f"effort_ramp{k}", log)
        res[k] = {r["edge"]: r["delay"] for r in rows}
    return {"ramp": RAMP, "delay": res[0], "delay_2x": res[1],
            "change_pct": {e: (res[1][e] / res[0][e] - 1) * 100 for e in res[0]}}


# --- fits ------------------------------------------------------------------------------

def fit_line(f, d) -> tuple[float, float]:
    """Least squares d = a + b*f; returns (a, b)."""
    b_, a_ = np.polyfit(np.asarray(f, float), np.asarray(d, float), 1)
    return float(a_), float(b_)


def err_pct(pred, meas) -> np.ndarray:
    return (np.asarray(pred, float) - np.asarray(meas, float)) / np.abs(np.asarray(meas, float)) * 100


def fit_inverter(points: pd.DataFrame) -> dict:
    """tau and p_inv per output edge and for the rise/fall average, from d = tau*(p_inv + f)."""
    out = {}
    piv = points.pivot_table(index="f", columns="edge", values="delay")
    piv["avg"] = piv[["rise", "fall"]].mean(axis=1)
    train = piv.loc[[f for f in piv.index if f in TRAIN_F]]
    held = piv.loc[[f for f in piv.index if f not in TRAIN_F]]
    for e in ("rise", "fall", "avg"):
        a, tau = fit_line(train.index, train[e])
        out[e] = {"tau": tau, "p_inv": a / tau,
                  "residual_pct": dict(zip(map(float, train.index), err_pct(a + tau * train.index, train[e]).round(3))),
                  "holdout_err_pct": dict(zip(map(float, held.index), err_pct(a + tau * held.index, held[e]).round(3)))}
        out[e]["fit_max_err_pct"] = max(abs(v) for v in out[e]["residual_pct"].values())
        out[e]["holdout_max_err_pct"] = max(abs(v) for v in out[e]["holdout_err_pct"].values()) if len(held) else np.nan
    return out


def fit_cell(points: pd.DataFrame, tau: dict) -> pd.DataFrame:
    """d = tau*(p + g*f) per (pin, output edge), fitted on TRAIN_F only; tau per output edge from the
    inverter.  Also the quadratic term over all points (curvature) as % of d at the largest f."""
    rows = []
    for (pin, out, edge), g in points.groupby(["pin", "output", "edge"], sort=False):
        g = g.sort_values("f")
        tr, ho = g[g.f.isin(TRAIN_F)], g[~g.f.isin(TRAIN_F)]
        a, slope = fit_line(tr.f, tr.delay)
        t = tau[edge]
        res_tr = err_pct(a + slope * tr.f, tr.delay)
        res_ho = err_pct(a + slope * ho.f, ho.delay)
        c2 = np.polyfit(g.f, g.delay, 2)
        fmax = g.f.max()
        first = g.iloc[0]
        rows.append({"cell": first.cell, "netlist": first.netlist, "pin": pin, "output": out, "edge": edge, "input_edge": first.input_edge,
                     "side": first.side, "cin": first.cin, "g": slope / t, "p": a / t, "tau": t,
                     "intercept": a, "slope": slope,
                     "fit_max_err_pct": float(np.max(np.abs(res_tr))),
                     "holdout_max_err_pct": float(np.max(np.abs(res_ho))) if len(ho) else np.nan,
                     "holdout_worst_f": float(ho.f.iloc[int(np.argmax(np.abs(res_ho)))]) if len(ho) else np.nan,
                     "holdout_err_pct": json.dumps({f"{f:g}": round(float(e), 3) for f, e in zip(ho.f, res_ho)}),
                     "curvature_pct": float(c2[0] * fmax ** 2 / np.interp(fmax, g.f, g.delay) * 100),
                     "train_f": [float(x) for x in tr.f], "holdout_f": [float(x) for x in ho.f],
                     "f_min": float(tr.f.min()), "f_max": float(tr.f.max()),
                     "cin_spread_pct": float((g.cin_measured.max() - g.cin_measured.min()) / first.cin * 100)})
    return pd.DataFrame(rows)


# --- textbook values -------------------------------------------------------------------

def textbook(cell: str, pin: str) -> tuple[float, float, str]:
    """Logical effort g and parasitic delay p of the textbook gate, sized for the unit inverter's drive
    with a 2:1 pull-up, and how it is derived.  Inverter, NAND, NOR, mux and XOR: the tables of
    Lecture 10: Performance Optimization for Complex CMOS Gates, sections "Logical effort term, g" and
    "Intrinsic delay term, p" (the textbook's: Sutherland, Sproull and Harris, "Logical Effort", as the
    Switch Delay Model names it in its section "Method of Logical Effort"); AOI/OAI: the same sizing
    rule applied to each transistor, below."""
    base = cell.split("__")[-1].rsplit("_", 1)[0]
    if base == "inv":
        return 1.0, 1.0, "inverter"
    if base.startswith("nand"):
        k = int(base[4:])
        return (k + 2) / 3, float(k), f"NAND{k}: (n+2)/3, n"
    if base.startswith("nor"):
        k = int(base[3:])
        return (2 * k + 1) / 3, float(k), f"NOR{k}: (2n+1)/3, n"
    if base == "mux2i":
        return 2.0, 4.0, "2:1 inverting (tristate) mux: g=2 on data and select, p=2n=4"
    if base in ("xnor2", "xor2"):
        return 4.0, 4.0, "2-input XOR/XNOR: g=4, p=4"
    # AOI/OAI sized for unit drive (pull-down 1 per series-1, pull-up 2 per series-1, widths scaled
    # by stack depth); g = pin's gate width / 3, p = output diffusion width / 3
    table = {"a21oi": ({"A1": 2.0, "A2": 2.0, "B1": 5 / 3}, 7 / 3,
                       "pull-down A1-A2 series (2,2) || B1 (1); pull-up (A1||A2) series B1 (4,4,4)"),
             "o21ai": ({"A1": 2.0, "A2": 2.0, "B1": 4 / 3}, 8 / 3,
                       "pull-up A1-A2 series (4,4) || B1 (2); pull-down (A1||A2) series B1 (2,2,2)"),
             "a2111oi": ({"A1": 10 / 3, "A2": 10 / 3, "B1": 3.0, "C1": 3.0, "D1": 3.0}, 13 / 3,
                         "pull-down A1-A2 series (2,2) || B1 || C1 || D1 (1 each); "
                         "pull-up (A1||A2)-B1-C1-D1 series (8 each)"),
             "a211oi": ({"A1": 8 / 3, "A2": 8 / 3, "B1": 7 / 3, "C1": 7 / 3}, 10 / 3,
                        "pull-down A1-A2 series (2,2) || B1 || C1 (1 each); "
                        "pull-up (A1||A2)-B1-C1 series (6 each)")}
    if base in table and pin in table[base][0]:
        g, p, how = table[base]
        return g[pin], p, how
    raise EffortError(f"{cell} pin {pin}: no textbook logical effort")


# --- series stacks from the netlist ---------------------------------------------------------

def stacks(netlist: Path, cp: CellPorts, header: Header) -> list[dict]:
    """Series stacks: transistors of one type joined through internal diffusion nets (not ports).
    Each: type ('n'/'p'), devices, the input pins on its gates, whether it reaches the output,
    and the devices on a supply rail (the bottom of an NMOS stack sits on a 0 V rail)."""
    devs = spicefile.devices(netlist)
    ports = set(cp.ports)
    parent = list(range(len(devs)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    kind = ["n" if "nfet" in d.model else "p" if "pfet" in d.model else "?" for d in devs]
    seen: dict = {}
    for i, d in enumerate(devs):
        for net in (d.drain, d.source):
            if net in ports:
                continue
            key = (kind[i], net)
            if key in seen:
                parent[find(i)] = find(seen[key])
            else:
                seen[key] = i
    comps: dict = {}
    for i in range(len(devs)):
        comps.setdefault(find(i), []).append(i)
    out = []
    for members in comps.values():
        ds = [devs[i] for i in members]
        internal = {n for d in ds for n in (d.drain, d.source) if n not in ports}
        if not internal:
            continue
        t = kind[members[0]]
        rail = {p for p in cp.pg_pins if header.voltage_map[p] == (0.0 if t == "n" else header.vdd)}
        out.append({"type": t, "devices": [d.name for d in ds],
                    "pins": sorted({d.gate for d in ds if d.gate in cp.inputs}),
                    "outputs": sorted({n for d in ds for n in (d.drain, d.source) if n in cp.outputs}),
                    "rail_devices": [d.name for d in ds if d.drain in rail or d.source in rail],
                    "rail_pins": sorted({d.gate for d in ds if (d.drain in rail or d.source in rail)})})
    return out


def bottom_nmos(netlist: Path, cp: CellPorts, header: Header) -> dict:
    """The NMOS nearest the ground rail in the cell's (one) NMOS series stack that drives an output."""
    st = [s for s in stacks(netlist, cp, header) if s["type"] == "n" and s["outputs"]]
    if len(st) != 1:
        raise EffortError(f"{cp.cell}: {len(st)} NMOS series stacks reach an output ({netlist}); need one")
    s = st[0]
    if len(s["rail_pins"]) != 1:
        raise EffortError(f"{cp.cell}: the NMOS stack's rail devices {s['rail_devices']} have gates "
                          f"{s['rail_pins']}, not one pin ({netlist})")
    return {"pin": s["rail_pins"][0], "devices": s["rail_devices"], "stack_pins": s["pins"]}


def stack_findings(fits: pd.DataFrame, points: pd.DataFrame, netlist: Path, cp: CellPorts,
                   header: Header) -> list[dict]:
    """Per series stack reaching an output: the delay spread across its pins at f=MID_F for the
    edge it pulls (NMOS: fall, PMOS: rise), against the fitted model's error on those pins."""
    out = []
    for s in stacks(netlist, cp, header):
        if len(s["pins"]) < 2 or not s["outputs"]:
            continue
        edge = "fall" if s["type"] == "n" else "rise"
        for o in s["outputs"]:
            sub = points[(points.output == o) & (points.edge == edge) & points.pin.isin(s["pins"])]
            fsub = fits[(fits.output == o) & (fits.edge == edge) & fits.pin.isin(s["pins"])]
            if sub.pin.nunique() < 2:
                continue
            mid = sub[sub.f == MID_F].set_index("pin").delay
            spread = float((mid.max() - mid.min()) / mid.min() * 100)
            model_err = float(fsub[["fit_max_err_pct", "holdout_max_err_pct"]].max().max())
            order = {f: tuple(g.sort_values("delay").pin) for f, g in sub[sub.f.isin(TRAIN_F)].groupby("f")}
            fastest = {f: v[0] for f, v in order.items()}
            out.append({"cell": cp.cell, "stack": s["type"].upper() + "MOS", "output": o, "edge": edge,
                        "pins": s["pins"], "spread_pct": spread, "model_err_pct": model_err,
                        "flagged": spread > model_err, "fast_pin": str(mid.idxmin()), "slow_pin": str(mid.idxmax()),
                        "fast_pin_same_all_f": len(set(fastest.values())) == 1,
                        "delay_ps": {p: round(float(v) * 1e12, 2) for p, v in mid.items()},
                        "rail_pins": s["rail_pins"]})
    return out


# --- the model file and its playback ------------------------------------------------------

MODEL_FIELDS = ("cell", "pin", "output", "edge", "input_edge", "side", "cin", "g", "p", "tau", "f_min",
                "f_max", "train_f", "holdout_f", "fit_max_err_pct", "holdout_max_err_pct", "netlist")


def write_model(fits: pd.DataFrame, path: Path, header: Header) -> Path:
    """The effort model as JSON: one entry per (cell, pin, output edge), SI units; the training range
    in f and in farads; the driver stage and thresholds it was measured with."""
    entries = []
    for r in fits.to_dict("records"):
        e = {k: r[k] for k in MODEL_FIELDS}
        e["side"] = json.loads(e["side"])
        e["load_min"], e["load_max"] = r["f_min"] * r["cin"], r["f_max"] * r["cin"]
        entries.append(e)
    doc = {"model": "d = tau * (p + g * f), f = C_load / cin", "library": header.library, "corner": header.corner,
           "driver": f"chain of {DRIVER} stages at the same effort f", "units": "SI (s, F)",
           "delay_thresholds_pct": {"input_rise": header.input_threshold_pct_rise,
                                    "input_fall": header.input_threshold_pct_fall,
                                    "output_rise": header.output_threshold_pct_rise,
                                    "output_fall": header.output_threshold_pct_fall},
           "entries": entries}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(doc, indent=1, default=float))
    return path


def read_model(path: Path) -> list[dict]:
    doc = json.loads(Path(path).read_text())
    for e in doc["entries"]:
        missing = [k for k in ("cell", "pin", "edge", "g", "p", "tau", "cin", "side") if k not in e]
        if missing:
            raise EffortError(f"{path}: entry {e.get('cell')}/{e.get('pin')} lacks {missing}")
    return doc["entries"]


def playback(b: Bench, entries: list[dict], cinv: float, fs=PLAYBACK_F, log=log_print) -> pd.DataFrame:
    """The model file's prediction tau*(p + g*f) against a direct ngspice run at loads it never saw."""
    es = [e for e in entries if e["cell"] == b.cell]
    if not es:
        raise EffortError(f"{b.cell}: no entry in the effort model")
    pins = list(dict.fromkeys(e["pin"] for e in es))
    blocks = [Block(f"b{i}", p, drivers_for(next(e["cin"] for e in es if e["pin"] == p), cinv, min(fs)))
              for i, p in enumerate(pins)]
    bp = {blk.pin: blk for blk in blocks}
    drives = {blk.name: [] for blk in blocks}
    for e in es:
        for f in fs:
            d = chain_drive(bp[e["pin"]], e["pin"], e["side"], e["input_edge"] == "rise", e["output"],
                            e["edge"] == "rise", f, e["cin"], cinv,
                            {"pass": "playback", "predicted": e["tau"] * (e["p"] + e["g"] * f)})
            drives[bp[e["pin"]].name].append(d)
    rows, _ = run_transients(b, blocks, pack(drives, _first_setting, f"{b.cell} playback"), "effort_playback", log)
    df = pd.DataFrame(rows)
    df["err_pct"] = err_pct(df.predicted, df.delay)
    return df


# --- where the linear model misses: a measured cause ------------------------------------------

def curvature_cause(b: Bench, fit: dict, cinv: float, log=log_print) -> dict:
    """At a fit's worst held-out f: the delay with the chain at that f (as measured) and with the
    chain held at the largest training f (the pin's slew as in training, the same load).  If the
    linear model predicts the held-slew run, the miss comes from the input slew's growth."""
    f = fit["holdout_worst_f"]
    blk = Block("b0", fit["pin"], drivers_for(fit["cin"], cinv, min(TRAIN_F)))
    side = json.loads(fit["side"]) if isinstance(fit["side"], str) else fit["side"]
    ds = [chain_drive(blk, fit["pin"], side, fit["input_edge"] == "rise", fit["output"], fit["edge"] == "rise",
                      f, fit["cin"], cinv, {"chain_f": fc}, f_chain=fc) for fc in (f, max(TRAIN_F))]
    trs = [Transient(f"{b.cell} pin {fit['pin']} cause f={f:g} chain {d.tag['chain_f']:g}", [d],
                     *_first_setting(d)) for d in ds]
    rows, _ = run_transients(b, [blk], trs, "effort_cause", log)
    pred = fit["intercept"] + fit["slope"] * f
    chain, held = rows[0], rows[1]
    e_chain, e_held = err_pct(pred, chain["delay"]), err_pct(pred, held["delay"])
    cause = ("input slew: with the training range's slew the linear model is within "
             f"{abs(float(e_held)):.2f}%" if abs(e_held) < abs(e_chain) / 2
             else "not the input slew: the miss stays with the slew held (device nonlinearity: "
                  "velocity saturation and internal-node charge at large load)")
    return {"cell": b.cell, "pin": fit["pin"], "edge": fit["edge"], "f": f, "predicted": pred,
            "delay_chain": chain["delay"], "delay_slew_held": held["delay"],
            "input_transition_chain": chain["input_transition"], "input_transition_held": held["input_transition"],
            "err_chain_pct": float(e_chain), "err_slew_held_pct": float(e_held), "cause": cause}
