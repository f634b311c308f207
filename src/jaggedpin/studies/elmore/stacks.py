"""Elmore estimates of a series stack against ngspice, per input position of the stack.

For a stack of n positions from the rail (1) to the output (n), with the input at position k
switching last, the Elmore delay is 0.69 * sum_j R_path(j) * C_j: R_path(j) the resistance from
node j to the rail (the sum of the positions' R below it), C_j the capacitance whose charge must
go (for equal R, C_1 + 2 C_2 + ... + n C_L: Lecture 10: Performance Optimization for Complex CMOS
Gates, sections "Chain network Elmore delay" and "Uses for the Elmore Delay Model"; nodes at and
above k only).

- Node names and the stack come from the extracted netlist (the series chain of one transistor
  type from the rail to the output, walked net by net).
- C: three sets (the third adds the channel charge of the transistors that are on).  (a) the extracted wiring capacitance of each net by name (netlist.net_capacitance
  of the C-only extraction), as the issue asks; (b) the node's whole capacitance, measured: the
  charge ngspice moves into the node (promoted to a port of a copy of the C-only netlist) while
  it ramps rail to rail with every transistor off (junctions, overlaps and wiring), taken over
  the node's actual swing (its DC voltage before the edge -> the rail), so a node that starts
  at the rail counts 0 and one precharged to vdd - Vt counts its share (charge sharing).
- R: per transistor size, measured: one transistor of the stack's model, W, L (and diffusion
  geometry) discharging (charging) a capacitor from the rail, gate ramped at the stack run's
  input slew; R = d t50 / d C / 0.69 between two capacitors (the slope removes the slew's and
  the device's own capacitance's offset).
- SPICE: the cell (R+C extracted netlist) at a fast and a moderate input slew, two loads.
"""
from __future__ import annotations

import json
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ... import kit
from ...arcs import combinational
from ...arcs.combinational import T0, PointSpec, probe_setting
from ...characterize import runner
from ...characterize.logic import logic, plan_arcs
from ...characterize.ports import cell_ports
from ...errors import JaggedpinError
from ...model import Header
from ...netlist import extract, net_capacitance, netlist_path, spicefile
from ...sim import bench, models
from ...wave import measure
from ...wave.stimulus import ramp_time

CELLS = ("nand4_1", "a2111oi_0")
SLEWS = {"fast": 5e-12, "moderate": 50e-12}    # input transition (Liberty, slew thresholds / derate)
LOADS = (2.5e-15, 10e-15)                       # external load at the output
R_LOADS = (5e-15, 20e-15)                       # the two capacitors of the R_eq bench
SWEEP_RAMP = 1e-9                               # node capacitance: rail-to-rail ramp (slow: displacement only)
LN2 = 0.69
TEMPLATE = Path(__file__).with_name("elmore.sp")   # the bench deck, beside this module


class ElmoreError(JaggedpinError):
    """The stack or a measurement is not what the estimate needs; the message names cell and node."""


def _log(msg: str) -> None:
    print(msg, flush=True)


def full(cell: str, lib: str = kit.DEFAULT_LIB) -> str:
    return cell if cell.startswith(lib + "__") else f"{lib}__{cell}"


def is_pfet(d) -> bool:
    return "pfet" in d.model


# --- the stack from the netlist ---------------------------------------------------------

@dataclass
class Position:
    index: int                   # 1 at the rail
    devices: list                # netlist Devices in parallel here
    below: str                   # net on the rail side
    above: str                   # net on the output side


@dataclass
class Stack:
    cell: str
    pfet: bool
    rail: str
    output: str
    positions: list[Position]

    @property
    def nodes(self) -> list[str]:
        """Node j (1..n) sits above position j; node n is the output."""
        return [p.above for p in self.positions]

    def position_of(self, pin: str) -> Position:
        for p in self.positions:
            if pin in {d.gate for d in p.devices}:
                return p
        raise ElmoreError(f"{self.cell}: pin {pin} drives no transistor of the stack")


def chain(devices, pfet: bool, rail: str, output: str) -> list[Position] | None:
    """The series chain of one transistor type from `rail` to `output`, or None where a net
    branches (not a simple stack)."""
    devs = [d for d in devices if is_pfet(d) == pfet]
    positions, prev, cur = [], None, rail
    while cur != output:
        here = [d for d in devs if cur in (d.drain, d.source) and ({d.drain, d.source} - {cur}) and
                ({d.drain, d.source} - {cur}).pop() != prev]
        nxt = {({d.drain, d.source} - {cur}).pop() for d in here}
        if len(nxt) != 1:
            return None
        n = nxt.pop()
        positions.append(Position(len(positions) + 1, here, cur, n))
        prev, cur = cur, n
        if len(positions) > len(devs):
            return None
    return positions


def find_stack(cell: str, sub, header: Header) -> Stack:
    """The longest simple series stack (pull-down or pull-up) between a supply and the output."""
    pg = [p for p in sub.ports if p in header.voltage_map]
    outputs = [p for p in sub.ports if p not in pg and any(p in (d.drain, d.source) for d in sub.devices)]
    if len(outputs) != 1:
        raise ElmoreError(f"{cell}: one output expected, found {outputs}")
    out = outputs[0]
    best = None
    for pfet in (False, True):
        for rail in pg:
            ch = chain(sub.devices, pfet, rail, out)
            if ch and (best is None or len(ch) > len(best.positions)):
                best = Stack(cell, pfet, rail, out, ch)
    if best is None or len(best.positions) < 2:
        raise ElmoreError(f"{cell}: no series stack of two or more transistors to the output")
    return best


# --- the bench deck: node voltages, node charge, R_eq --------------------------------------

def probe_netlist(cell: str, c_netlist: Path, nodes: list[str], out: Path) -> tuple[Path, str, list[str], dict, dict]:
    """A copy of the C-only netlist whose stack nodes are ports and every transistor's gate is a
    port of its own (so all transistors can be held off).  Returns (file, subckt, ports,
    device -> gate port, net -> node name as written)."""
    text = Path(c_netlist).read_text().splitlines()
    if any(line.startswith("+") for line in text):
        raise ElmoreError(f"{c_netlist}: continuation lines not handled")
    sub = spicefile.read(c_netlist)
    written = {}
    for d in sub.devices:
        for n in d.nodes:
            written.setdefault(spicefile.net_of(n), n)
    promoted = [written[n] for n in nodes if written[n] not in sub.ports]
    name = f"{cell}__jp_probe"
    gates, lines = {}, []
    for line in text:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            continue
        if tok and tok[0][0] in "xX":
            gates[tok[0]] = f"jpg_{tok[0].lower()}"
            tok[2] = gates[tok[0]]
            line = " ".join(tok)
        if tok and tok[0].lower() == ".ends":
            line = ".ends"
        lines.append(line)
    ports = sub.ports + promoted + list(gates.values())
    body = [f"* {cell}: C-only netlist, stack nodes and every gate made ports (jaggedpin.elmore)",
            f".subckt {name} {' '.join(ports)}"] + [l for l in lines if l.strip() and not l.startswith("*")]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(body) + "\n")
    return out, name, ports, gates, written


@dataclass
class Case:
    """One input position switching last: the pin, its side state, its input edge."""
    pin: str
    position: int
    side: dict
    input_rising: bool


def cases(stack: Stack, cp, tables: dict) -> list[Case]:
    """Every stack input, with the side state that turns every other position on and the other
    transistors of its own position off (the highest R), from the cell's DC truth table."""
    out = []
    arcs = plan_arcs(cp, tables, None)
    on = 0 if stack.pfet else 1
    for pos in stack.positions:
        for pin in dict.fromkeys(d.gate for d in pos.devices):
            if pin not in cp.inputs:
                raise ElmoreError(f"{stack.cell}: gate {pin} at position {pos.index} is not an input")
            want = {}
            for p in stack.positions:
                for d in p.devices:
                    if d.gate != pin:
                        want[d.gate] = (1 - on) if p is pos else on
            found = None
            for a in arcs:
                if a.related_pin != pin or a.pin != stack.output:
                    continue
                for side, sense in zip(a.side_states, a.state_senses):
                    if all(side.get(k) == v for k, v in want.items()):
                        # the stack turns on: its gate goes to the 'on' level
                        found = (side, on == 1)
                        break
                if found:
                    break
            if not found:
                raise ElmoreError(f"{stack.cell}: no sensitising state of {pin} with {want}")
            out.append(Case(pin, pos.index, found[0], found[1]))
    return out


def _ramp(v0: float, v1: float, ramp: float, t0: float = T0, n: int = 20) -> list[tuple[float, float]]:
    return [(0.0, v0)] + [(t0 + ramp * i / n, v0 + (v1 - v0) * i / n) for i in range(n + 1)] + [(t0 + ramp + 1.0, v1)]


def _flat(v: float) -> list[tuple[float, float]]:
    return [(0.0, v), (1.0, v)]


@dataclass
class Bench:
    cell: str
    stack: Stack
    header: Header
    probe_file: Path
    probe_name: str
    probe_ports: list[str]
    gates: dict                 # device name -> gate port
    written: dict               # net -> node name as written in the C-only netlist
    devices: list               # stack Devices
    cell_devices: dict          # every Device of the C-only netlist by name (gates as in the cell)
    sizes: list[tuple]          # distinct (model, w, l) of the stack
    model_lib: Path
    section: str


def make_bench(cell: str, header: Header, build: Path, lib: str) -> Bench:
    c_net = netlist_path(cell, "c", build, lib)
    if not c_net.is_file():
        extract(cell, c_net.parent, lib)
    sub = spicefile.read(c_net)
    stack = find_stack(cell, sub, header)
    f, name, ports, g, written = probe_netlist(cell, c_net, stack.nodes, build / "elmore" / f"{cell}.probe.spice")
    devs = [d for p in stack.positions for d in p.devices]
    sizes = list(dict.fromkeys((d.model, d.params["w"], d.params["l"]) for d in devs))
    section = kit.process_section(header.corner)
    used = {d.model for d in sub.devices}
    return Bench(cell, stack, header, f, name, ports, g, written, devs, {d.name: d for d in sub.devices}, sizes,
                 models.subset_library(section, used, build), section)


def _body(b: Bench) -> str:
    h = b.header
    vdd = h.vdd
    pg = [p for p in b.probe_ports if p in h.voltage_map]
    stack_nodes = b.stack.nodes
    node_top = {b.written[n]: f"fn_{j + 1}" for j, n in enumerate(stack_nodes)}
    cap_top = {b.written[n]: f"sn_{j + 1}" for j, n in enumerate(stack_nodes)}
    lines = ["* 1. node voltages before the edge: the stack nodes float (fn_j), gates at the case's state"]
    conn_p, conn_c = [], []
    for p in b.probe_ports:
        if p in pg:
            conn_p.append(p.lower())
            conn_c.append(p.lower())
        elif p in node_top:
            conn_p.append(node_top[p])
            conn_c.append(cap_top[p])
        elif p.startswith("jpg_"):
            conn_p.append(f"gp_{p[4:]}")
            conn_c.append(f"gc_{p[4:]}")
        else:
            conn_p.append(f"pp_{p.lower()}")     # the original input ports: gates moved off them
            conn_c.append(f"pc_{p.lower()}")
    lines.append(f"XP {' '.join(conn_p)} {b.probe_name}")
    lines += [f"vgp_{g[4:]} gp_{g[4:]} 0 PWL(0 0 1 0)" for g in b.gates.values()]
    lines += [f"rpp_{p.lower()} pp_{p.lower()} 0 1e12" for p in b.probe_ports
              if p not in pg and p not in node_top and not p.startswith("jpg_")]
    lines.append("* 2. node charge: every transistor off, one stack node ramped at a time (sn_j)")
    lines.append(f"XC {' '.join(conn_c)} {b.probe_name}")
    for d in b.gates:
        dev = next(x for x in spicefile.read(b.probe_file).devices if x.name == d)
        off = vdd if is_pfet(dev) else 0.0
        lines.append(f"vgc_{d.lower()} gc_{d.lower()} 0 PWL({bench.pwl(_flat(off))})")
    lines += [f"vsn_{j + 1} sn_{j + 1} 0 PWL(0 0 1 0)" for j in range(len(stack_nodes))]
    lines += [f"rpc_{p.lower()} pc_{p.lower()} 0 1e12" for p in b.probe_ports
              if p not in pg and p not in node_top and not p.startswith("jpg_")]
    lines.append("* 3. R_eq: one transistor of each stack size discharges (charges) a capacitor from the rail")
    rail_v = h.voltage_map[b.stack.rail]
    other = vdd - rail_v
    bulk = next(d.bulk for d in b.devices)
    for s, (model, w, l) in enumerate(b.sizes):
        dev = next(d for d in b.devices if (d.model, d.params["w"], d.params["l"]) == (model, w, l))
        params = " ".join(t for t in dev.line.split()[6:])
        for k, c in enumerate(R_LOADS):
            dn = f"dr_{s}_{k}"
            lines.append(f"Xr_{s}_{k} {dn} gr {b.stack.rail.lower()} {bulk.lower()} {model} {params}")
            lines.append(f"cr_{s}_{k} {dn} 0 {bench.num(c)}")
            lines.append(f".ic v({dn})={bench.num(other)}")
    lines.append("vgr gr 0 PWL(0 0 1 0)")
    return "\n".join(lines)


def bench_fields(b: Bench, build: Path, lib: str) -> dict:
    h = b.header
    return {"title": f"{b.cell}: stack nodes, node charge, R_eq", "model_lib": b.model_lib, "section": b.section,
            "includes": f'.include "{b.probe_file.resolve()}"', "temperature": bench.num(h.temperature),
            "options": "method=gear reltol=1e-4",
            "supplies": "\n".join(f"v{p.lower()} {p.lower()} 0 {bench.num(v)}" for p, v in h.voltage_map.items()),
            "body": _body(b)}


def run_bench(b: Bench, case_list: list[Case], build: Path, lib: str, log=_log) -> dict:
    """One session: an op per case (node voltages), a transient per stack node (its charge curve),
    a transient per slew (R_eq)."""
    h = b.header
    vdd = h.vdd
    devs = b.cell_devices
    nodes = b.stack.nodes
    analyses = []
    for c in case_list:
        before = dict(c.side)
        before[c.pin] = 0 if c.input_rising else 1
        alters = [f"alter @vgp_{d.lower()}[pwl] = [ {bench.pwl(_flat(vdd * before[devs[d].gate]))} ]"
                  for d in b.gates]
        analyses.append(bench.Analysis(f"{b.cell} node voltages before {c.pin} {'rises' if c.input_rising else 'falls'}",
                                       "op", [f"v(fn_{j + 1})" for j in range(len(nodes))], alters))
    for j in range(len(nodes)):
        alters = [f"alter @vsn_{i + 1}[pwl] = [ {bench.pwl(_ramp(0.0, vdd, SWEEP_RAMP, 0.1e-9) if i == j else _flat(0.0 if not b.stack.pfet else vdd))} ]"
                  for i in range(len(nodes))]
        analyses.append(bench.Analysis(f"{b.cell} charge of node {nodes[j]}",
                                       f"tran 5e-12 {bench.num(0.1e-9 + SWEEP_RAMP + 0.05e-9)} 0 5e-12",
                                       [f"v(sn_{j + 1})", f"i(vsn_{j + 1})"], alters))
    on, off = (0.0, vdd) if b.stack.pfet else (vdd, 0.0)
    # the chain's channel charge: every stack node ramped together (no V_ds, no current through the
    # chain), the stack transistors above position 1 on, then off (position 1 would conduct to the
    # rail); the difference is their inversion charge
    stack_devs = {d.name for p in b.stack.positions[1:] for d in p.devices}
    for label, level in (("on", on), ("off", off)):
        alters = [f"alter @vsn_{i + 1}[pwl] = [ {bench.pwl(_ramp(0.0, vdd, SWEEP_RAMP, 0.1e-9))} ]"
                  for i in range(len(nodes))]
        alters += [f"alter @vgc_{d.lower()}[pwl] = [ {bench.pwl(_flat(level if d in stack_devs else (vdd if is_pfet(devs[d]) else 0.0)))} ]"
                   for d in b.gates]
        analyses.append(bench.Analysis(f"{b.cell} chain charge, stack transistors {label}",
                                       f"tran 5e-12 {bench.num(0.1e-9 + SWEEP_RAMP + 0.05e-9)} 0 5e-12",
                                       [f"i(vsn_{j + 1})" for j in range(len(nodes))], alters))
    # back to every transistor off for what follows
    restore = [f"alter @vgc_{d.lower()}[pwl] = [ {bench.pwl(_flat(vdd if is_pfet(devs[d]) else 0.0))} ]" for d in b.gates]
    for name, slew in SLEWS.items():
        lo, hi = (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise)
        ramp = ramp_time(slew, lo, hi, h.slew_derate_from_library)
        tmax = min(ramp / 20, 0.5e-12)
        drains = [f"v(dr_{s}_{k})" for s in range(len(b.sizes)) for k in range(len(R_LOADS))]
        analyses.append(bench.Analysis(f"{b.cell} R_eq at input slew {slew:g} s",
                                       f"tran {bench.num(tmax)} {bench.num(T0 + ramp + 1.5e-9)} 0 {bench.num(tmax)}",
                                       ["v(gr)"] + drains, [f"alter @vgr[pwl] = [ {bench.pwl(_ramp(off, on, ramp))} ]"] + restore))
    plots, seconds = bench.run(TEMPLATE, bench_fields(b, build, lib), analyses, build / "elmore" / "work",
                               b.cell.split("__")[-1], f"elmore {b.cell}")
    log(f"elmore: {b.cell}: bench {seconds:.1f} s of ngspice")
    k = 0
    v0 = []
    for c in case_list:
        v0.append([float(plots[k][f"v(fn_{j + 1})"][0]) for j in range(len(nodes))])
        k += 1
    qcurves = []
    for j in range(len(nodes)):
        p = plots[k]
        t, v, i = p["time"], p[f"v(sn_{j + 1})"], p[f"i(vsn_{j + 1})"]
        q = np.concatenate(([0.0], np.cumsum(0.5 * (-(i[1:] + i[:-1])) * np.diff(t))))
        sel = (t >= 0.1e-9) & (t <= 0.1e-9 + SWEEP_RAMP)
        qcurves.append((v[sel], q[sel] - np.interp(0.0, v[sel], q[sel])))
        k += 1
    chain_q = {}
    for label in ("on", "off"):
        p = plots[k]
        t = p["time"]
        i = sum(p[f"i(vsn_{j + 1})"] for j in range(len(nodes)))
        sel = (t >= 0.1e-9) & (t <= 0.1e-9 + SWEEP_RAMP)
        chain_q[label] = abs(measure.charge(t, -i, float(t[sel][0]), float(t[sel][-1])))
        k += 1
    c_channel = (chain_q["on"] - chain_q["off"]) / vdd / len(stack_devs)
    r_eq = {}
    for name, slew in SLEWS.items():
        p = plots[k]
        t = p["time"]
        rising_in = not b.stack.pfet
        out_rising = b.stack.pfet
        for s, size in enumerate(b.sizes):
            ds = []
            for kk in range(len(R_LOADS)):
                ds.append(measure.delay(t, p["v(gr)"], p[f"v(dr_{s}_{kk})"], vdd, rising_in, out_rising,
                                        h.input_threshold_pct_rise if rising_in else h.input_threshold_pct_fall,
                                        h.output_threshold_pct_rise if out_rising else h.output_threshold_pct_fall, T0))
            r_eq[(name, size)] = (ds[1] - ds[0]) / (LN2 * (R_LOADS[1] - R_LOADS[0]))
        k += 1
    return {"v0": v0, "q": qcurves, "r_eq": r_eq, "c_channel": c_channel, "chain_q": chain_q, "seconds": seconds}


def charge_between(curve, v_a: float, v_b: float) -> float:
    v, q = curve
    return abs(float(np.interp(v_b, v, q) - np.interp(v_a, v, q)))


# --- SPICE reference: the cell itself ---------------------------------------------------

def spice_delays(cell: str, case_list: list[Case], stack: Stack, header: Header, build: Path, lib: str,
                 log=_log) -> pd.DataFrame:
    net = netlist_path(cell, "rc", build, lib)
    if not net.is_file():
        extract(cell, net.parent, lib)
    cp = cell_ports(cell, net, header)
    specs = []
    sense = "negative_unate"
    for ci, c in enumerate(case_list):
        for i, (sname, slew) in enumerate(SLEWS.items()):
            for j, load in enumerate(LOADS):
                specs.append(PointSpec(ci, 0, c.pin, stack.output, sense, sense, c.side, c.input_rising,
                                       i, j, slew, load, probe_setting(0.0)))
    ctx = runner.Context(cp, header, net, "rc", build / "elmore" / "work" / cell.split("__")[-1], log, lib, header.corner)
    rows, stats = runner.run(ctx, combinational.KIND, specs)
    rows["case"] = rows["arc"]
    rows["slew_name"] = [list(SLEWS)[int(i)] for i in rows.i_slew]
    rows.attrs["seconds"] = stats.ngspice_seconds
    return rows


# --- the estimates -------------------------------------------------------------------------

def position_r(stack: Stack, case: Case, r_eq: dict, slew_name: str) -> list[float]:
    """R of each position in a case: the parallel combination of its transistors that are on."""
    on_level = 0 if stack.pfet else 1
    state = dict(case.side)
    state[case.pin] = on_level
    out = []
    for p in stack.positions:
        g = [1.0 / r_eq[(slew_name, (d.model, d.params["w"], d.params["l"]))] for d in p.devices
             if state.get(d.gate) == on_level]
        if not g:
            raise ElmoreError(f"{stack.cell}: position {p.index} has no transistor on in case {case.pin}")
        out.append(1.0 / sum(g))
    return out


def on_count(stack: Stack, case: Case) -> list[int]:
    """Transistors on at each position once the switching input has moved."""
    on_level = 0 if stack.pfet else 1
    state = dict(case.side)
    state[case.pin] = on_level
    return [sum(state.get(d.gate) == on_level for d in p.devices) for p in stack.positions]


def channel_caps(stack: Stack, case: Case, c_channel: float) -> list[float]:
    """Half of each on transistor's channel capacitance to each of its two nodes (the rail's half
    goes to the rail); node n (the output) has position n below it only."""
    n_on = on_count(stack, case)
    return [c_channel / 2 * (n_on[j] + (n_on[j + 1] if j + 1 < len(n_on) else 0)) for j in range(len(n_on))]


def estimate(stack: Stack, case: Case, r_pos: list[float], c_nodes: list[float]) -> float:
    """0.69 * sum_j R_path(j) * C_j over the stack nodes (C_n includes the load)."""
    r_path = np.cumsum(r_pos)
    return LN2 * float(np.dot(r_path, c_nodes))


def cell_study(cell: str, lib: str, corner: str, build: Path, log=_log) -> dict:
    t0 = time.perf_counter()
    header = kit.header(lib, corner)
    cell = full(cell, lib)
    b = make_bench(cell, header, build, lib)
    rc_net = netlist_path(cell, "rc", build, lib)
    if not rc_net.is_file():
        extract(cell, rc_net.parent, lib)
    cp = cell_ports(cell, rc_net, header)
    lg = logic(cp, header, rc_net, "rc", build / "elmore" / "work" / cell.split("__")[-1])
    case_list = cases(b.stack, cp, lg["tables"])
    res = run_bench(b, case_list, build, lib, log)
    sp = spice_delays(cell, case_list, b.stack, header, build, lib, log)
    wire_c = net_capacitance(netlist_path(cell, "c", build, lib))
    vdd = header.vdd
    final = vdd if b.stack.pfet else 0.0
    nodes = b.stack.nodes
    rows = []
    for ci, c in enumerate(case_list):
        v0 = res["v0"][ci]
        # (b) measured node charge over the node's actual swing, / vdd
        c_dev = [charge_between(res["q"][j], v0[j], final) / vdd for j in range(len(nodes))]
        for sname in SLEWS:
            r_pos = position_r(b.stack, c, res["r_eq"], sname)
            for load in LOADS:
                # (a) textbook: extracted wiring caps by name, nodes at and above position k, full swing
                c_wire = [wire_c.get(n, 0.0) if (j + 1) >= c.position else 0.0 for j, n in enumerate(nodes)]
                c_wire[-1] += load
                c_meas = list(c_dev)
                c_meas[-1] += load * abs(v0[-1] - final) / vdd
                # (c) plus the channel charge of the transistors that are on, over each node's swing
                c_ch = [c + cc * abs(v0[j] - final) / vdd
                        for j, (c, cc) in enumerate(zip(c_meas, channel_caps(b.stack, c, res["c_channel"])))]
                pt = sp[(sp.case == ci) & (sp.slew_name == sname) & (np.isclose(sp.load, load, rtol=1e-6, atol=0.0))]
                if len(pt) != 1:
                    raise ElmoreError(f"{cell}: no SPICE point for {c.pin} {sname} {load:g} F")
                d_sp = float(pt.delay.iloc[0])
                ea = estimate(b.stack, c, r_pos, c_wire)
                eb = estimate(b.stack, c, r_pos, c_meas)
                ec = estimate(b.stack, c, r_pos, c_ch)
                rows.append({"cell": cell.split("__")[-1], "pin": c.pin, "position": c.position,
                             "n": len(b.stack.positions), "input_edge": "rise" if c.input_rising else "fall",
                             "slew_ps": SLEWS[sname] * 1e12, "slew_name": sname, "load_fF": load * 1e15,
                             "spice_ps": d_sp * 1e12, "elmore_wire_ps": ea * 1e12, "elmore_device_ps": eb * 1e12,
                             "elmore_channel_ps": ec * 1e12,
                             "err_wire_pct": (ea - d_sp) / d_sp * 100, "err_device_pct": (eb - d_sp) / d_sp * 100,
                             "err_channel_pct": (ec - d_sp) / d_sp * 100,
                             "r_pos_ohm": json.dumps([round(x, 1) for x in r_pos]),
                             "v0": json.dumps([round(x, 3) for x in v0]),
                             "c_device_fF": json.dumps([round(x * 1e15, 4) for x in c_dev]),
                             "c_wire_fF": json.dumps([round(wire_c.get(n, 0.0) * 1e15, 4) for n in nodes])})
    full_swing = [charge_between(res["q"][j], 0.0, vdd) / vdd for j in range(len(nodes))]
    return {"cell": cell, "stack": b.stack, "cases": case_list, "rows": pd.DataFrame(rows), "r_eq": res["r_eq"],
            "sizes": b.sizes, "c_full": full_swing, "c_channel": res["c_channel"], "wire_c": {n: wire_c.get(n, 0.0) for n in nodes},
            "bench_seconds": res["seconds"], "spice_seconds": sp.attrs.get("seconds", 0.0),
            "seconds": time.perf_counter() - t0}
