"""Chains of characterised cells: OpenSTA's arrival on our Liberty against a whole-path ngspice run on
the same netlists, per chain and launched edge.

The gate runs a fixed, committed list of chains (tests/cases/chains_*.json, read by `load`): the same
chains on every run, of models of the written library only.  A list drawn at random with a new seed
(`generate`, `jaggedpin chains --seed N`) gives a score, never a gate; `save` writes a drawn list.
A seed fixes its chains whatever the models measure: chain k of a seed is one topology, drawn before
any capacitance is read; one that passes a driver's max_capacitance is left out and named, and the
others keep their indices.

A chain is 5-8 stages of cells drawn at random (a fixed seed); each stage drives the next stage's
path pin and a random fanout of side loads (an input pin of a real cell each, its other inputs tied
to constants), the last stage side loads only.  Side inputs of the stages hold a random sensitising
state, tied in the netlist and given to OpenSTA as set_case_analysis, so `when` groups apply.  The
chain input is an ideal ramp whose Liberty transition OpenSTA is given; the figure is the error of
the total path delay (input threshold at the chain input to output threshold at the last stage).
It checks the tables and the pin capacitances together: every load on the path is a real pin.
"""
from __future__ import annotations

import json
import math
import random
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from .. import kit
from ..errors import JaggedpinError
from ..model import Cell, Header
from ..model import function as fn
from ..report import bounds
from ..netlist import devices, spicefile
from ..sim import bench, models
from ..wave import measure
from ..wave.stimulus import input_pct, output_pct, ramp, ramp_for, slew_pcts
from . import tools

T0 = 20e-12          # s: the input edge starts here (the chain sits at its DC point before)
TMAX = 1e-12         # s: maximum step; 0.25 ps moves no path delay by more than 0.001% (chains 3, 29 of seed 12)
SEGMENTS = 25        # the input ramp written as this many breakpoints
SETTLE = 0.01        # the chain output within 1% of the supply of its rail at the end of a run
STAGES = (5, 8)      # stages per chain, inclusive
FANOUT = (0, 3)      # side loads per stage output, inclusive (the last stage: one more)
TEMPLATE = "chain.sp"


class ChainError(JaggedpinError):
    """A chain cannot be built, simulated or timed; the message names the chain and stage."""


@dataclass
class Stage:
    name: str             # instance name, u<k>
    cell: str
    pin: str              # the path pin
    output: str
    side: dict            # side inputs -> 0/1 (a sensitising state of the arc)
    inverting: bool


@dataclass
class Load:
    """A side load: input `pin` of a `cell` instance, its other inputs tied to `ties`."""
    name: str             # instance name, l<k>_<j>
    cell: str
    pin: str
    ties: dict


@dataclass
class Chain:
    index: int
    slew: float                                   # Liberty transition of the input ramp (s)
    stages: list[Stage]
    loads: list[list[Load]] = field(default_factory=list)   # per stage: side loads on its output

    def key(self) -> str:
        """Everything that makes the chain's circuit and stimulus (its index aside)."""
        return repr((self.slew, self.stages, self.loads))

    @property
    def label(self) -> str:
        return f"chain {self.index}"

    def describe(self) -> str:
        """e.g. inv_1.A(+2) -> nand4_1.C[A=1,B=1,D=1](+0) -> ..."""
        out = []
        for s, ls in zip(self.stages, self.loads):
            side = ",".join(f"{p}={v}" for p, v in s.side.items())
            out.append(f"{s.cell.split('__')[-1]}.{s.pin}{f'[{side}]' if side else ''}(+{len(ls)})")
        return " -> ".join(out)


def nodes(chain: Chain) -> list[str]:
    """The path nodes: n0 (the chain input) .. n<N> (the last stage's output)."""
    return [f"n{i}" for i in range(len(chain.stages) + 1)]


def path_arcs(model: Cell) -> list[tuple[str, object]]:
    """(output, timing group) of every default combinational group with side states: the arcs a
    stage can take."""
    return [(o, tg) for o, tg in model.timing_groups() if tg.when is None and tg.timing_type == "combinational"
            and tg.timing_sense in ("positive_unate", "negative_unate") and tg.side_states]


def _stage(rng: random.Random, k: int, model: Cell) -> Stage:
    out, tg = rng.choice(path_arcs(model))
    side = dict(rng.choice(tg.side_states))
    f = model.pins[out].function
    lo, hi = (fn.eval_function(f, {**side, tg.related_pin: v}) for v in (0, 1))
    if lo == hi:
        raise ChainError(f"{model.name} {tg.related_pin}->{out} under {side}: the state does not sensitise the arc")
    return Stage(f"u{k}", model.name, tg.related_pin, out, side, hi < lo)


def _load(rng: random.Random, name: str, model: Cell) -> Load:
    pin = rng.choice(model.inputs)
    return Load(name, model.name, pin, {p: rng.randint(0, 1) for p in model.inputs if p != pin})


def _input_slew(first: Cell, s0: Stage, u: float) -> float:
    """The input ramp's Liberty transition: u in [0, 1) mapped log-uniformly onto index_1 of the first
    stage's cell_rise table, from its second value to its middle one."""
    grid = next(tg for o, tg in path_arcs(first) if o == s0.output and tg.related_pin == s0.pin
                ).tables["cell_rise"].index_1
    lo, hi = math.log(grid[1]), math.log(grid[len(grid) // 2])
    return float(math.exp(lo + (hi - lo) * u))


def draw(cells: list[Cell], n: int, seed: int, stages: tuple[int, int] = STAGES,
         fanout: tuple[int, int] = FANOUT) -> list[Chain]:
    """The n chains of a seed, every one whatever its loads: the random stream draws cells, arcs,
    side states, fanouts and the input slew's place in its range (u) from the cells' arcs and pins
    alone, and reads no capacitance or index value, so chain k of a seed is the same topology
    whatever the models measured.  u is mapped onto the first stage's index_1 after the draws."""
    timed = sorted((m for m in cells if path_arcs(m)), key=lambda m: m.name)
    if not timed:
        raise ChainError("no cell with a combinational arc to build chains of")
    rng = random.Random(seed)
    chains = []
    for k in range(n):
        n_stages = rng.randint(*stages)
        first = rng.choice(timed)
        chain = Chain(k, 0.0, [_stage(rng, 0, first)])
        u = rng.random()          # the same draw random.uniform(log lo, log hi) took before issue 27
        for i in range(1, n_stages + 1):
            if i < n_stages:
                chain.stages.append(_stage(rng, i, rng.choice(timed)))
            extra = rng.randint(*fanout) + (1 if i == n_stages else 0)
            chain.loads.append([_load(rng, f"l{i - 1}_{j}", rng.choice(cells)) for j in range(extra)])
        chain.slew = _input_slew(first, chain.stages[0], u)
        chains.append(chain)
    return chains


def over_limit(chain: Chain, cells: list[Cell]) -> list[str]:
    """Every stage output of the chain whose total pin capacitance (the next stage's path pin and the
    side loads, the models' `capacitance`) passes its driver's max_capacitance, as a line naming the
    stage, the driver's pin and both figures; none: the chain holds every limit.  A driver without
    max_capacitance is a ChainError: no limit to hold the chain against."""
    by_name = {m.name: m for m in cells}
    out = []
    for i, (drv, loads) in enumerate(zip(chain.stages, chain.loads)):
        cmax = by_name[drv.cell].pins[drv.output].max_capacitance
        if cmax is None:
            raise ChainError(f"{drv.cell} {drv.output}: no max_capacitance in its model; no load limit to "
                             f"hold {chain.label} against")
        pins = [(ld.cell, ld.pin) for ld in loads]
        if i + 1 < len(chain.stages):
            pins.append((chain.stages[i + 1].cell, chain.stages[i + 1].pin))
        total = sum(by_name[c].pins[p].capacitance for c, p in pins)
        if total > cmax:
            out.append(f"stage {i} ({drv.name} {drv.cell.split('__')[-1]} {drv.output}): {total * 1e15:.4g} fF of "
                       f"pins on its output > max_capacitance {cmax * 1e15:.4g} fF")
    return out


def generate(cells: list[Cell], n: int, seed: int, stages: tuple[int, int] = STAGES,
             fanout: tuple[int, int] = FANOUT) -> tuple[list[Chain], dict[int, list[str]]]:
    """The n chains of a seed (`draw`) split by the models' load limits: those whose every stage output
    carries no more pin capacitance than its max_capacitance, and for each of the others (by index)
    the outputs over it (`over_limit`).  The limits take no random draw, so the chains kept keep their
    indices and topologies when measured capacitances change; only which are left out can."""
    kept, left = [], {}
    for c in draw(cells, n, seed, stages, fanout):
        over = over_limit(c, cells)
        if over:
            left[c.index] = over
        else:
            kept.append(c)
    if n and not kept:
        raise ChainError(f"seed {seed}: every one of the {n} chains passes a max_capacitance, e.g. chain "
                         f"{min(left)}: {left[min(left)][0]}")
    return kept, left


def save(chains: list[Chain], path: Path, note: str = "") -> Path:
    """A list of chains as JSON (`load` reads it back): each chain's index, input slew (s), stages
    (instance, cell, path pin, output, side inputs held, whether it inverts) and side loads per stage."""
    data = {"note": note, "chains": [{"index": c.index, "slew": c.slew,
                                      "stages": [vars(s) for s in c.stages],
                                      "loads": [[vars(ld) for ld in ls] for ls in c.loads]} for c in chains]}
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return Path(path)


def load(path: Path) -> list[Chain]:
    """The chains a JSON list (`save`) holds.  A file that is missing, empty or not such a list is a
    ChainError naming it."""
    path = Path(path)
    if not path.is_file():
        raise ChainError(f"no list of chains at {path}")
    try:
        data = json.loads(path.read_text())
        chains = [Chain(int(c["index"]), float(c["slew"]), [Stage(**s) for s in c["stages"]],
                        [[Load(**ld) for ld in ls] for ls in c["loads"]]) for c in data["chains"]]
    except (ValueError, KeyError, TypeError) as e:
        raise ChainError(f"{path}: not a list of chains ({type(e).__name__}: {e})") from None
    if not chains:
        raise ChainError(f"{path}: no chain")
    for c in chains:
        if not c.stages or len(c.loads) != len(c.stages):
            raise ChainError(f"{path}: {c.label} has {len(c.stages)} stages and {len(c.loads)} load lists")
    return chains


def cells_of(chains: list[Chain]) -> list[str]:
    """Every cell a list of chains instantiates (stages and side loads), sorted."""
    return sorted({s.cell for c in chains for s in c.stages} | {ld.cell for c in chains for ls in c.loads for ld in ls})


# --- whole-path ngspice ----------------------------------------------------------------------------

def _rail(v: int) -> str:
    return "hi" if v else "lo"


def _instance(name: str, cell: str, netlist: Path, conn: dict[str, str]) -> str:
    sub = spicefile.read(netlist)
    missing = [p for p in sub.ports if p not in conn]
    if missing:
        raise ChainError(f"{name} ({cell}): ports {missing} not connected ({netlist})")
    return f"X{name} {' '.join(conn[p] for p in sub.ports)} {cell}"


def input_pwl(header: Header, slew: float, rising: bool) -> list[tuple[float, float]]:
    vdd = header.vdd
    v0, v1 = (0.0, vdd) if rising else (vdd, 0.0)
    return ramp(v0, v1, T0, ramp_for(header, slew, rising), SEGMENTS)


def deck_fields(chain: Chain, header: Header, netlists: dict[str, Path], build: Path,
                linear_loads: dict[str, tuple[float, float]] | None = None) -> dict:
    """The chain deck's fields (sim/templates/chain.sp): models, netlists, supplies, instances.
    linear_loads: side load name -> (rise, fall) F: that load is a capacitor (simulate sets its value
    per edge) instead of the cell's pin, to tell the pin's charge from a constant capacitance."""
    linear_loads = linear_loads or {}
    cells_ = list(dict.fromkeys([s.cell for s in chain.stages] +
                                [ld.cell for ls in chain.loads for ld in ls if ld.name not in linear_loads]))
    missing = [c for c in cells_ if c not in netlists]
    if missing:
        raise ChainError(f"{chain.label}: no netlist for {missing}")
    used = {d.model for c in cells_ for d in devices(netlists[c])}
    section = kit.process_section(header.corner)
    pg = {p: p.lower() for p in header.voltage_map}
    supplies = [f"v{p.lower()} {p.lower()} 0 {bench.num(v)}" for p, v in header.voltage_map.items()]
    supplies += [f"vhi hi 0 {bench.num(header.vdd)}", "vlo lo 0 0"]
    nn = nodes(chain)
    lines = []
    for i, (s, ls) in enumerate(zip(chain.stages, chain.loads)):
        conn = {**pg, s.pin: nn[i], s.output: nn[i + 1], **{p: _rail(v) for p, v in s.side.items()}}
        lines.append(_instance(s.name, s.cell, netlists[s.cell], conn))
        for ld in ls:
            if ld.name in linear_loads:
                lines.append(f"c{ld.name} {nn[i + 1]} 0 {bench.num(linear_loads[ld.name][0])}")
                continue
            outs = {p: f"{ld.name}_{p.lower()}" for p in spicefile.read(netlists[ld.cell]).ports
                    if p not in pg and p != ld.pin and p not in ld.ties}
            conn = {**pg, ld.pin: nn[i + 1], **{p: _rail(v) for p, v in ld.ties.items()}, **outs}
            lines.append(_instance(ld.name, ld.cell, netlists[ld.cell], conn))
    return {"title": f"{chain.label}: {chain.describe()}", "model_lib": models.subset_library(section, used, build),
            "section": section, "includes": "\n".join(f'.include "{Path(netlists[c]).resolve()}"' for c in cells_),
            "temperature": bench.num(header.temperature), "options": "method=gear reltol=1e-4",
            "supplies": "\n".join(supplies), "input": nn[0],
            "pwl": bench.pwl(input_pwl(header, chain.slew, True)), "instances": "\n".join(lines)}


def edges(chain: Chain, rising: bool) -> list[bool]:
    """The edge at every path node for an input edge."""
    out = [rising]
    for s in chain.stages:
        out.append(out[-1] != s.inverting)
    return out


def measure_chain(plot, chain: Chain, header: Header, rising: bool) -> dict:
    """Total delay, and per node the threshold crossing and transition, of one launched edge."""
    t, vdd = plot["time"], header.vdd
    nn, ed = nodes(chain), edges(chain, rising)
    v = {n: plot[f"v({n})"] for n in nn}
    final = vdd if ed[-1] else 0.0
    measure.settled_time(t, v[nn[-1]], final, SETTLE * vdd, T0)     # raises if not settled by the end
    delay = measure.delay(t, v[nn[0]], v[nn[-1]], vdd, rising, ed[-1], input_pct(header, rising),
                          output_pct(header, ed[-1]), T0)
    cross, trans = [], []
    for n, r in zip(nn, ed):
        cross.append(measure.crossing(t, v[n], vdd * output_pct(header, r) / 100, r, T0))
        trans.append(measure.transition(t, v[n], vdd, r, *slew_pcts(header, r), header.slew_derate_from_library, T0))
    return {"delay": delay, "cross": cross, "transition": trans}


def _load_alters(chain: Chain, linear_loads: dict, rising: bool) -> list[str]:
    """A linear side load's value for the edge its node makes when the input makes `rising`."""
    ed = edges(chain, rising)
    return [f"alter c{ld.name} = {bench.num(linear_loads[ld.name][0 if ed[i + 1] else 1])}"
            for i, ls in enumerate(chain.loads) for ld in ls if ld.name in linear_loads]


def simulate(chain: Chain, header: Header, netlists: dict[str, Path], build: Path, workdir: Path,
             expect: float | None = None, tmax: float = TMAX, linear_loads: dict | None = None,
             name: str = "") -> dict:
    """One ngspice session of the chain: the input rising, then falling (two transients).  The stop
    time follows `expect` (a delay estimate, s); a run whose output has not settled runs again 3x longer.
    linear_loads: see deck_fields.  workdir holds the deck chain<index><name>.sp and its raw, log and
    .spiceinit: a folder no other run writes at the same time (run_spice gives each chain its own)."""
    linear_loads = linear_loads or {}
    fields = deck_fields(chain, header, netlists, build, linear_loads)
    full = max(ramp_for(header, chain.slew, r) for r in (True, False))
    tstop = T0 + full + 2 * (expect or 1e-9) + 0.5e-9
    for attempt in range(3):
        analyses = [bench.Analysis(f"{chain.label}: input {'rise' if r else 'fall'}",
                                   f"tran {bench.num(tmax)} {bench.num(tstop)} 0 {bench.num(tmax)}",
                                   [f"v({n})" for n in nodes(chain)],
                                   [f"alter @vin[pwl] = [ {bench.pwl(input_pwl(header, chain.slew, r))} ]"]
                                   + _load_alters(chain, linear_loads, r))
                    for r in (True, False)]
        plots, seconds = bench.run(TEMPLATE, fields, analyses, workdir, f"chain{chain.index}{name}", chain.label)
        try:
            return {"rise": measure_chain(plots[0], chain, header, True),
                    "fall": measure_chain(plots[1], chain, header, False), "seconds": seconds, "tstop": tstop}
        except measure.MeasureError as e:
            if attempt == 2:
                raise ChainError(f"{chain.label} ({chain.describe()}): {e}") from None
            tstop *= 3
    raise AssertionError("unreachable")


# --- OpenSTA ------------------------------------------------------------------------------------

def verilog(chains: list[Chain], models_: dict[str, Cell], module: str = "chains") -> tuple[str, list[str], list[str]]:
    """One module holding every chain (ports c<k>_in, c<k>_out and the stages' side inputs), and the
    side-input ports to hold at 0 and at 1.  Side loads' ties are constants, their outputs open."""
    ports, decl, body, zero, one = [], [], [], [], []
    for c in chains:
        k, nn = c.index, [f"c{c.index}_{n}" for n in nodes(c)]
        nn[-1] = f"c{k}_out"
        ports += [nn[0], nn[-1]]
        decl += [f"  input {nn[0]};", f"  output {nn[-1]};"] + ([f"  wire {', '.join(nn[1:-1])};"] if len(nn) > 2 else [])
        for i, (s, ls) in enumerate(zip(c.stages, c.loads)):
            conn = [f".{s.pin}({nn[i]})", f".{s.output}({nn[i + 1]})"]
            for p, v in s.side.items():
                port = f"c{k}_{s.name}_{p}"
                ports.append(port)
                decl.append(f"  input {port};")
                (one if v else zero).append(port)
                conn.append(f".{p}({port})")
            body.append(f"  {s.cell} c{k}_{s.name} ({', '.join(conn)});")
            for ld in ls:
                m = models_[ld.cell]
                conn = [f".{ld.pin}({nn[i + 1]})"] + [f".{p}(1'b{v})" for p, v in ld.ties.items()] + \
                       [f".{o}()" for o in m.outputs]
                body.append(f"  {ld.cell} c{k}_{ld.name} ({', '.join(conn)});")
    text = f"module {module} ({', '.join(ports)});\n" + "\n".join(decl + body) + "\nendmodule\n"
    return text, zero, one


def sta(lib_files: list[Path], chains: list[Chain], models_: dict[str, Cell], header: Header,
        workdir: Path) -> dict[tuple[int, str], tools.PortPath]:
    """OpenSTA on the chains (one session): {(chain index, launched edge): arrival and points}, in s.
    Any Warning or Error line fails it: the figures are read, never the exit code."""
    workdir.mkdir(parents=True, exist_ok=True)
    text, zero, one = verilog(chains, models_)
    v = workdir / "chains.v"
    v.write_text(text)
    tu = header.time_unit
    cmds = [f"jaggedpin::read_design -liberty {tools.tcl_list(Path(p).resolve() for p in lib_files)} "
            f"-verilog {v.resolve()} -top chains",
            f"jaggedpin::set_case_ports -zero {tools.tcl_list(zero)} -one {tools.tcl_list(one)}"]
    for c in chains:
        cmds.append(f"jaggedpin::report_port_path -from c{c.index}_n0 -to c{c.index}_out -tag c{c.index} "
                    f"-slew_rise {c.slew / tu:.9g} -slew_fall {c.slew / tu:.9g} -load 0")
    out = tools.run_sta(tools.sta_script(*cmds), workdir)
    probs = tools.problems(out)
    if probs:
        raise ChainError(f"OpenSTA on the chains ({workdir / 'sta.log'}): {probs[:3]}")
    found = tools.port_paths(out)
    res = {}
    for c in chains:
        for edge in ("rise", "fall"):
            p = found.get(f"c{c.index} {edge}")
            if p is None or p.arrival is None:
                raise ChainError(f"OpenSTA reported no {edge} path for {c.label} ({workdir / 'sta.log'})")
            res[(c.index, edge)] = tools.PortPath(p.arrival * tu, [(n, a * tu, b * tu, s * tu) for n, a, b, s in p.points])
    return res


# --- the check ------------------------------------------------------------------------------------

def linear_loads(chain: Chain, models_: dict[str, Cell]) -> dict[str, tuple[float, float]]:
    """Every side load of the chain as its Liberty (rise, fall) capacitance in `models_`."""
    return {ld.name: (models_[ld.cell].pins[ld.pin].rise_capacitance, models_[ld.cell].pins[ld.pin].fall_capacitance)
            for ls in chain.loads for ld in ls}


def run_spice(chains: list[Chain], header: Header, netlists: dict[str, Path], build: Path, workdir: Path,
              expect: dict[int, float] | None = None, jobs: int = 2, log=print,
              linear: dict[str, Cell] | None = None) -> dict[int, dict]:
    """simulate() for every chain, `jobs` ngspice runs at a time: {chain index: result}.  linear: the
    side loads as linear capacitors of these models' pin capacitances (linear_loads) instead of pins.
    Each chain runs in its own folder, workdir/chain<index>: no two runs write one file (deck, raw,
    log, .spiceinit), so a run's files are its own whatever runs beside it."""
    seen: dict[int, int] = {}
    for c in chains:
        seen[c.index] = seen.get(c.index, 0) + 1
    twice = sorted(k for k, m in seen.items() if m > 1)
    if twice:
        raise ChainError(f"chains {twice} appear more than once in the list to run: one run folder and one "
                         "result per chain index")

    def one(c):
        r = simulate(c, header, netlists, build, Path(workdir) / f"chain{c.index}", (expect or {}).get(c.index),
                     linear_loads=linear_loads(c, linear) if linear else None, name="_linear" if linear else "")
        log(f"{c.label}: ngspice {r['seconds']:.1f} s, rise {r['rise']['delay'] * 1e12:.1f} ps, "
            f"fall {r['fall']['delay'] * 1e12:.1f} ps")
        return c.index, r
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        return dict(ex.map(one, chains))


def errors(chains: list[Chain], spice: dict[int, dict], timed: dict[tuple[int, str], tools.PortPath]) -> pd.DataFrame:
    """One row per (chain, launched edge): ngspice and OpenSTA path delay and the error (STA over ngspice)."""
    rows = []
    for c in chains:
        for edge in ("rise", "fall"):
            d_sp, d_sta = spice[c.index][edge]["delay"], timed[(c.index, edge)].arrival
            rows.append({"chain": c.index, "stages": len(c.stages), "slew": c.slew, "edge": edge,
                         "path": c.describe(), "spice": d_sp, "sta": d_sta, "err_pct": (d_sta / d_sp - 1) * 100})
    return pd.DataFrame(rows)


def stage_errors(chains: list[Chain], spice: dict[int, dict], timed: dict[tuple[int, str], tools.PortPath]) -> pd.DataFrame:
    """One row per (chain, launched edge, stage): ngspice's stage delay (threshold to threshold) and
    OpenSTA's increment at the stage output, with the stage's cell, pin, side state and output edge."""
    rows = []
    for c in chains:
        for edge in ("rise", "fall"):
            pts = {p[0]: p for p in timed[(c.index, edge)].points}
            sp, ed = spice[c.index][edge], edges(c, edge == "rise")
            for i, s in enumerate(c.stages):
                p = pts.get(f"c{c.index}_{s.name}/{s.output}")
                if p is None:
                    raise ChainError(f"{c.label}: OpenSTA's {edge} path has no point at {s.name}/{s.output}")
                d = sp["cross"][i + 1] - sp["cross"][i]
                rows.append({"chain": c.index, "edge": edge, "stage": i, "cell": s.cell, "pin": s.pin,
                             "side": ",".join(f"{k}={v}" for k, v in s.side.items()),
                             "out_edge": "rise" if ed[i + 1] else "fall", "loads": len(c.loads[i]),
                             "spice": d, "sta": p[1], "err_s": p[1] - d})
    return pd.DataFrame(rows)


def summary(rows: pd.DataFrame) -> dict:
    """mean (signed), median |error| and the worst |error| (with its sign) over the rows, in %."""
    e = rows.err_pct.to_numpy()
    k = int(np.argmax(np.abs(e)))
    return {"n": len(e), "mean_pct": float(e.mean()), "median_abs_pct": float(np.median(np.abs(e))),
            "worst_pct": float(e[k]), "worst_abs_pct": float(abs(e[k]))}


def notrun_id(index: int, corner: str, lib: str, prefix: str = "chains") -> str:
    """The GAPS.md id of a committed chain that cannot run on the written rc library (one of its cells
    is left out): notrun/<prefix>/<lib>/<corner>/chain<index> (prefix: chains for the first committed
    list, chains-<list name> for the others)."""
    return f"notrun/{prefix}/{lib}/{corner}/chain{index}"


def runnable(chain_list: list[Chain], lib_file: Path) -> tuple[list[Chain], dict[int, list[str]]]:
    """The chains whose every cell a written library holds, and for each of the others the cells it
    lacks (left out of it, GAPS.md): a chain runs on written models only."""
    from ..liberty.read import read_models
    held = {m.name for m in read_models(lib_file)}
    ok, blocked = [], {}
    for c in chain_list:
        missing = [x for x in cells_of([c]) if x not in held]
        if missing:
            blocked[c.index] = missing
        else:
            ok.append(c)
    return ok, blocked


def put_back(lib_file: Path, cells: list[str], lib: str, corner: str, build: Path, work: Path) -> Path:
    """A trial library of a written rc library's models and the left-out models `cells` (their own
    characterised models, build/lib): the chains GAPS.md names in a left-out model's row are timed on it
    again every run, so the row's figure is measured, not carried (never a written library)."""
    from ..liberty.read import read_models
    from ..liberty.write import write_library
    from ..model import load as load_model
    from ..paths import out_dir
    models = read_models(lib_file)
    held = {m.name for m in models}
    extra = [load_model(out_dir(build, lib, corner, "rc") / f"{c}.json") for c in sorted(set(cells) - held)]
    Path(work).mkdir(parents=True, exist_ok=True)
    return write_library(models + extra, kit.header(lib, corner), Path(work) / "left_out_chains.lib", "left_out_chains")


def listed_chains(list_name: str, left) -> dict[int, list[str]]:
    """The chains of a committed list that GAPS.md's left-out rows name (chains/<list>/chain<i>/<edge>),
    with the models that name them: {chain index: [cell, ...]}."""
    out: dict[int, list[str]] = {}
    for row in left:
        for m in row.misses:
            parts = m.gate.split("/")
            if parts[0] == "chains" and parts[1] == list_name:
                out.setdefault(int(parts[2][len("chain"):]), []).append(f"{row.parts[0]}__{row.parts[3]}")
    return out


def chain_id(which: str, corner: str, lib: str, prefix: str = "chains") -> str:
    """The id of a chain figure (the worst), rc netlists."""
    return f"{prefix}/{corner}/{lib}/rc/{which}"


def verdicts(rows: pd.DataFrame, corner: str, lib: str, label: str, prefix: str = "chains") -> list[bounds.Verdict]:
    """The chains gate, the specification's: the worst |error| of OpenSTA's arrival against whole-path
    ngspice over every (chain, launched edge) row at most 10% (report.bounds.CHAINS); an accuracy figure of
    the written library, so a miss FAILs (never a gap), and a NaN (a chain without a figure) FAILs.  No
    chain at all is an error."""
    if rows.empty:
        raise bounds.GateError(f"{prefix} {corner} {lib}: no chain to judge")
    s = summary(rows)
    worst = s["worst_abs_pct"] if rows.err_pct.notna().all() else math.nan
    at = rows.loc[rows.err_pct.abs().fillna(np.inf).idxmax()]
    return [bounds.judge(chain_id("worst", corner, lib, prefix), f"{label} worst |error|", worst, bounds.CHAINS["worst"],
                         detail=f"chain {int(at.chain)} {at.edge if 'edge' in rows else ''} {at.err_pct:+.2f}%".replace("  ", " "),
                         rows=[])]


def scores(rows: pd.DataFrame) -> list[tuple[str, str]]:
    """The project's own figures beside the gate, printed, never judged: the median |error|, the mean, and
    the sign of every (chain, edge): (name, figure)."""
    s = summary(rows)
    early = int((rows.err_pct < 0).sum())
    return [("median |error|", f"{s['median_abs_pct']:.2f}%"), ("mean error", f"{s['mean_pct']:+.2f}%"),
            ("signs", f"{early} of {len(rows)} early (OpenSTA under ngspice), {len(rows) - early} late")]


def worst_stage(stages: pd.DataFrame, chain: int, edge: str) -> pd.Series:
    """The stage of one (chain, launched edge) whose arrival errs most (largest |OpenSTA - ngspice|, s):
    stage_errors rows.  No stage row is an error naming the chain."""
    mine = stages[(stages.chain == chain) & (stages.edge == edge)]
    if mine.empty:
        raise ChainError(f"chain {chain} {edge}: no stage row")
    return mine.loc[mine.err_s.abs().idxmax()]


def stage_model_verdicts(rows: pd.DataFrame, stages: pd.DataFrame, list_name: str, corner: str, lib: str,
                   left=None, margin: float | None = None) -> list[bounds.Verdict]:
    """Each (chain, edge) of a list judged against the gate's bound as a figure of the model of its worst
    stage's driver (chains/<list>/chain<i>/<edge>, report.bounds.judge_model): a chain past 10% names the
    model whose stage errs, which must be left out of the written library (GAPS.md) or the verdict
    FAILs; a listed miss that is met again FAILs (its row must go).  Chains within the bound whose driver
    GAPS.md does not list give no verdict here (the list's gate judges them)."""
    from ..report import gaps
    left = gaps.left_out() if left is None else left
    listed = {(m.gate, row.model) for row in left for m in row.misses if m.gate.startswith(f"chains/{list_name}/")}
    out = []
    for r in rows.itertuples():
        gate = f"chains/{list_name}/chain{int(r.chain)}/{r.edge}"
        st = worst_stage(stages, int(r.chain), r.edge)
        model = gaps.model_id(lib, corner, "rc", st.cell)
        over = not abs(r.err_pct) <= bounds.CHAINS["worst"].value
        if not over and (gate, model) not in listed:
            continue
        out.append(bounds.judge_model(model, gate, f"chains/{corner}/{lib}/rc/{list_name}/chain{int(r.chain)}/{r.edge}",
                                      f"chain {int(r.chain)} ({list_name}) {r.edge}: OpenSTA vs whole-path ngspice",
                                      abs(r.err_pct), bounds.CHAINS["worst"],
                                      detail=f"{r.err_pct:+.2f}%; worst stage {int(st.stage)} {st.cell.split('__')[-1]} "
                                             f"{st.pin} ({st.out_edge}) {st.err_s * 1e12:+.1f} ps of "
                                             f"{st.spice * 1e12:.1f} ps", left=left, margin=margin))
    return out


def time_chains(chain_list: list[Chain], lib_file: Path, lib: str, corner: str, build: Path, workdir: Path,
                jobs: int = 2, log=print) -> pd.DataFrame:
    """time_chains_staged's path rows alone."""
    return time_chains_staged(chain_list, lib_file, lib, corner, build, workdir, jobs, log)[0]


def time_chains_staged(chain_list: list[Chain], lib_file: Path, lib: str, corner: str, build: Path, workdir: Path,
                       jobs: int = 2, log=print) -> tuple[pd.DataFrame, pd.DataFrame]:
    """A list of chains timed by OpenSTA on a written rc library and by whole-path ngspice on the rc
    netlists: errors() rows and stage_errors() rows.  A chain cell the library does not hold (GAPS.md left it out, or it was
    never written) is a ChainError naming it: a chain runs on models of the written library only."""
    from ..liberty.read import read_models
    from ..model import load as load_model
    from ..netlist import netlist_path
    from ..paths import out_dir
    held = {m.name for m in read_models(lib_file)}
    missing = [c for c in cells_of(chain_list) if c not in held]
    if missing:
        raise ChainError(f"the chains use {', '.join(missing)}, which {Path(lib_file).name} does not hold (left "
                         "out of the written library, GAPS.md, or never written): chains run on written models only")
    header = kit.header(lib, corner)
    models_ = {c: load_model(out_dir(build, lib, corner, "rc") / f"{c}.json") for c in cells_of(chain_list)}
    timed = sta([lib_file], chain_list, models_, header, Path(workdir) / "sta")
    expect = {c.index: max(timed[(c.index, e)].arrival for e in ("rise", "fall")) for c in chain_list}
    nets = {c: netlist_path(c, "rc", build, lib) for c in models_}
    spice = run_spice(chain_list, header, nets, build, Path(workdir) / "spice", expect, jobs=jobs, log=log)
    return errors(chain_list, spice, timed), stage_errors(chain_list, spice, timed)
