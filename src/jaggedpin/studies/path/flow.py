"""Release 3: a four-stage path inverter -> NAND3 -> NOR2 -> inverter, sized by logical effort,
and its delay three ways: the effort model, OpenSTA on our Liberty, a whole-path ngspice run.
OpenSTA times the path on models of the written library only: the stage models are gated first
(written.gate), and where one is not written the OpenSTA, SDF and SPEF parts do not run.

The path is the example of Lecture 10: Performance Optimization for Complex CMOS Gates, section "Path
delay of logic gate network (cont.)", with the effort names of the textbook (that lecture's section
"Path delay (equation derivation)": the textbook swaps its F and H).  Path electrical effort
H = CL / Cin1 = 5 with the first stage inv_1.  Textbook g (1, 5/3, 5/3, 1: that lecture's section
"Logical effort term, g") gives G = 25/9, path effort G*H = 125/9 and stage effort (125/9)^(1/4) = 1.93; each stage's input
capacitance is then g_i * C_out,i / f, and the nearest available hd drive strength is picked by
its own measured input capacitance (a charge measurement, `input_cap`).

Delays are per input edge (the path is non-inverting, so the output moves the same way), at the
corner's thresholds; the path input's transition is what a real driver (inv_1 from an ideal
ramp) gives it in the ngspice run, and that transition is handed to OpenSTA.
"""
from __future__ import annotations

import json
import math
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pandas as pd

from ... import arcs, kit, paths
from ...characterize.cell import characterize_cell
from ...characterize.logic import logic, plan_arcs
from ...characterize.ports import cell_ports
from ...characterize.runner import Context, Stats, simulate
from ...arcs.combinational import T0, PointSpec, Setting
from ...check import tools
from ...errors import JaggedpinError
from ...liberty.merge import merge
from ...model import Cell, Header, load as load_model
from ...model.lookup import interpolate
from ...netlist import extract, netlist_path, spicefile
from ...report import bounds, gaps
from ...sim import bench, models
from ...wave import measure
from ...wave.stimulus import ramp_time, slew_pcts
from . import sdf, spef, written
from ...files import write_atomic

H_PATH = 5.0                     # path electrical effort CL / Cin1 (the issue)
FIRST = "inv_1"                  # stage 1; its input capacitance sets Cin1 and CL = H * Cin1
DRIVER = "inv_1"                 # drives the path input in the ngspice run (from an ideal ramp)
DRIVER_RAMP = 100e-12            # 0-100% time of the ideal ramp into the driver
HALF = 2e-9                      # the input rises at T0 and falls at T0 + HALF, one transient
TSTOP = 2 * HALF
TMAX = 0.5e-12                   # maximum step: the fastest edge here (~20 ps 0-100%) gets > 40 steps
# OpenSTA delay calculators for the wire: its default, then each by name (the default's name is
# not printed by OpenSTA 3.1; its figures show which it is)
WIRE_CALCS = ("", "dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi", "prima")
TOLERANCE_PCT = bounds.PATH.value   # the specification's bound, every figure against ngspice (report.bounds)
# The effort study's input capacitance (studies/effort/fit.py): the pin's charge from the ramp's start
# until pin and output have settled, per vdd.  Its fitted g, p, tau hold for h in these units, so the
# sizing and the effort predictions take Cin from the same window of arcs.capacitance; the Liberty's
# pin capacitance (arcs.capacitance.WINDOW, the slew window) is OpenSTA's only.  Measured: with h from
# the Liberty's slew-window values the fitted effort prediction of the rise path moved +2.6 points.
# input_cap's transients run to their stop time (a Setting without stop_at_edge), which it needs.
EFFORT_WINDOW = "settle"
# where input_cap measures: a moderate slew and load, inside every candidate's shipped index grid
CIN_SLEW = 50e-12
CIN_LOAD = 10e-15
SIZES = {"inv": (1, 2, 4, 6, 8), "nand3": (1, 2, 4), "nor2": (1, 2, 4, 8)}
TEMPLATE = Path(__file__).resolve().with_name("path.sp")   # the whole-path ngspice deck


@dataclass(frozen=True)
class StageSpec:
    family: str
    pin: str                     # the path pin (side pins go to their non-controlling value)
    g_textbook: float            # 2:1 pull-up; Lecture 10, section "Logical effort term, g"
    p_textbook: float            # in units of p_inv = 1


STAGES = (StageSpec("inv", "A", 1.0, 1.0), StageSpec("nand3", "A", 5 / 3, 3.0),
          StageSpec("nor2", "A", 5 / 3, 2.0), StageSpec("inv", "A", 1.0, 1.0))
NODES = ("in", "n1", "n2", "n3", "out")     # stage i drives NODES[i+1] from NODES[i]


class PathError(JaggedpinError):
    """The path flow cannot go on; the message names the stage, cell and file."""


def _log(msg: str) -> None:
    print(msg, flush=True)


def full(cell: str, lib: str = kit.DEFAULT_LIB) -> str:
    return cell if cell.startswith(lib + "__") else f"{lib}__{cell}"


def short(cell: str) -> str:
    return cell.split("__")[-1]


# --- input capacitance of candidate cells -------------------------------------------------

def _netlist(cell: str, build: Path, lib: str) -> Path:
    p = netlist_path(cell, "rc", build, lib)
    if not p.is_file():
        extract(cell, p.parent, lib)
    return p


def input_cap(cell: str, pin: str, lib: str, corner: str, build: Path, log=_log) -> dict:
    """Input capacitance of `pin` from its charge (arcs.capacitance, window EFFORT_WINDOW: the effort
    study's units) at CIN_SLEW, CIN_LOAD, mean of both input edges, under the first side state that
    sensitises the pin.  Cached in build/path/cin.json by cell, pin, corner and window."""
    cache = build / "path" / "cin.json"
    known = json.loads(cache.read_text()) if cache.is_file() else {}
    key = f"{cell}/{pin}/{corner}/{EFFORT_WINDOW}"
    if key in known:
        return known[key]
    header = kit.header(lib, corner)
    net = _netlist(cell, build, lib)
    cp = cell_ports(cell, net, header)
    work = build / "path" / "work" / "cin" / cell
    lg = logic(cp, header, net, "rc", work)
    arc = next(a for a in plan_arcs(cp, lg["tables"], None) if a.related_pin == pin)
    specs = []
    for rising in (True, False):
        ramp = ramp_time(CIN_SLEW, *slew_pcts(header, rising), header.slew_derate_from_library)
        specs.append(PointSpec(0, 0, pin, arc.pin, arc.timing_sense, arc.state_senses[0], arc.side_states[0],
                               rising, 0, 0, CIN_SLEW, CIN_LOAD, Setting(T0 + ramp + 2e-9, ramp / 40, 40)))
    ctx = Context(cp, header, net, "rc", work, log, lib, corner)
    res = simulate(ctx, arcs.combinational.KIND, specs, "cin", Stats())
    col = f"cin_{EFFORT_WINDOW}"
    ms = [arcs.capacitance.KIND.measure(ctx, s, plot) for s, plot in zip(specs, res.plots)]
    out = {"cell": cell, "pin": pin, "cin": float(np.mean([m[col] for m in ms])),
           "cin_rise": ms[0][col], "cin_fall": ms[1][col], "side": arc.side_states[0]}
    known = json.loads(cache.read_text()) if cache.is_file() else {}
    known[key] = out
    write_atomic(cache, json.dumps(known, indent=1))
    return out


# --- logical effort sizing ------------------------------------------------------------------

@dataclass
class Sizing:
    label: str
    g: list[float]
    G: float
    H: float
    F: float                    # path effort G * H (B = 1)
    f_hat: float                # stage effort F^(1/N)
    cin1: float
    load: float                 # CL = H * Cin1
    target_cin: list[float]
    cells: list[str]
    cell_cin: list[float]
    off_pct: list[float]        # chosen cell's Cin against the target, %
    alternatives: list[str]     # the other neighbour of the target, for the table


def size_path(g: list[float], cin1: float, candidates: dict[str, list[tuple[str, float]]],
              first: str, label: str, H: float = H_PATH) -> Sizing:
    """Logical-effort sizing: f = (G H)^(1/N); Cin_i = g_i C_out,i / f backwards from CL = H Cin1;
    each stage after the first gets the candidate whose Cin is nearest its target (ratio, log scale)."""
    n = len(g)
    G = float(np.prod(g))
    F = G * H
    f_hat = F ** (1.0 / n)
    load = H * cin1
    targets = [0.0] * n
    cout = load
    for i in reversed(range(n)):
        targets[i] = g[i] * cout / f_hat
        cout = targets[i]
    if not math.isclose(targets[0], cin1, rel_tol=1e-9):
        raise PathError(f"{label}: sizing does not close: stage 1 target {targets[0]:.4g} F, Cin1 {cin1:.4g} F")
    chosen, cins, off, alt = [first], [cin1], [0.0], [""]
    for i in range(1, n):
        cands = sorted(candidates[STAGES[i].family], key=lambda c: abs(math.log(c[1] / targets[i])))
        chosen.append(cands[0][0])
        cins.append(cands[0][1])
        off.append((cands[0][1] / targets[i] - 1) * 100)
        alt.append(cands[1][0] if len(cands) > 1 else "")
    return Sizing(label, list(g), G, H, F, f_hat, cin1, load, targets, chosen, cins, off, alt)


# --- fitted logical-effort parameters (Release 2) ----------------------------------------------

def effort_csv(root: Path = tools.ROOT) -> Path:
    return root / "reports" / "effort.csv"


def load_effort(path: Path | None = None) -> pd.DataFrame | None:
    """Release 2's fitted parameters (reports/effort.csv: cell, pin, edge, g, p, tau_ps, ...), cell
    names short (inv_1); None if the file is not there yet."""
    path = effort_csv() if path is None else Path(path)
    if not path.is_file():
        return None
    df = pd.read_csv(path)
    missing = [c for c in ("cell", "pin", "edge", "g", "p", "tau_ps") if c not in df.columns]
    if missing:
        raise PathError(f"{path}: no columns {missing} (have {list(df.columns)})")
    df = df.copy()
    df["cell"] = df["cell"].map(short)
    df["edge"] = df["edge"].str.lower()
    return df


def fitted(df: pd.DataFrame | None, cell: str, pin: str, edge: str) -> dict | None:
    """g, p, tau (s) of one cell pin and output edge, or None where the file has no such row.
    A cell missing under its own size takes its family's fit (g and p do not depend on size in the
    logical-effort model), and the row says which cell it came from."""
    if df is None:
        return None
    c = short(cell)
    for cand in [c] + sorted({x for x in df.cell if x.rsplit("_", 1)[0] == c.rsplit("_", 1)[0]} - {c}):
        rows = df[(df.cell == cand) & (df.pin == pin) & (df.edge == edge)]
        if len(rows):
            r = rows.iloc[0]
            return {"g": float(r.g), "p": float(r.p), "tau": float(r.tau_ps) * 1e-12, "from": cand}
    return None


def own_effort_dir(build: Path) -> Path:
    """Where the effort study fits the path's cells that reports/effort.csv lacks (its --out folder)."""
    return build / "path" / "effort"


def effort_command(cells_: list[str], lib: str, corner: str, build: Path) -> str:
    """The command that fits `cells_` (short names) into own_effort_dir(build)."""
    opts = "" if Path(build) == Path("build") else f"--build {build} "
    opts += "" if (lib, corner) == (kit.DEFAULT_LIB, kit.DEFAULT_CORNER) else f"--lib {lib} --corner {corner} "
    return f"jaggedpin {opts}effort --out {own_effort_dir(build)} {' '.join(cells_)}"


def effort_to_fit(cells_: list[str], build: Path) -> list[str]:
    """The cells (short names) to fit into own_effort_dir so that every one of `cells_` has a fit:
    [] if none is missing, else those reports/effort.csv lacks, the ones already fitted there (a run
    rewrites the folder's file) and FIRST (its tau checks that the two files are one fit)."""
    main = load_effort()
    if main is None:
        return []
    own_csv = own_effort_dir(build) / "reports" / "effort.csv"
    own = set(load_effort(own_csv).cell) if own_csv.is_file() else set()
    lacking = {short(c) for c in cells_} - set(main.cell)
    if lacking <= own:
        return []
    return sorted(lacking | own | {FIRST})


def effort_needed(lib: str, corner: str, build: Path, log=_log) -> tuple[list[str], Path]:
    """The cells (short names) whose g, p the path needs and neither reports/effort.csv nor
    build/path/effort holds, and the folder the effort study must fit them into (--out).  Measures
    the candidates' Cin for the sizing (cached).  The fitted sizing's cells count once the textbook
    sizing's fits are there (its g come from them)."""
    build = Path(build)
    sizing, cands, _ = textbook_sizing(lib, corner, build, log)
    todo = effort_to_fit(sizing.cells, build)
    if not todo:
        eff, _ = fitted_table([short(c) for c in sizing.cells], lib, corner, build, log)
        fit = fitted_sizing(eff, sizing.cells, sizing.cin1, cands, lib)
        if fit is not None:
            todo = effort_to_fit(sizing.cells + fit.cells, build)
    return todo, own_effort_dir(build)


def fitted_table(cells_: list[str], lib: str, corner: str, build: Path, log=_log) -> tuple[pd.DataFrame | None, dict]:
    """Fitted g, p, tau for the path's cells: reports/effort.csv (Release 2) where it has the cell; a cell
    it lacks (nand3, nor2 and most sizes are outside its ten) from the effort study's own run into
    build/path/effort (effort_needed says which; the CLI runs it).  Returns the table and, per cell,
    the file it came from; (None, {}) while reports/effort.csv does not exist (Release 2 not landed)."""
    main = load_effort()
    if main is None:
        return None, {}
    need = list(dict.fromkeys(cells_ + [FIRST]))
    missing = [c for c in need if c not in set(main.cell)]
    sources = {c: str(effort_csv()) for c in need if c not in missing}
    if not missing:
        return main, sources
    own_csv = own_effort_dir(build) / "reports" / "effort.csv"
    own = load_effort(own_csv) if own_csv.is_file() else None
    if own is None or not set(missing) <= set(own.cell):
        have = set(own.cell) if own is not None else set()
        raise PathError(f"no fitted g, p for {sorted(set(missing) - have)} in {effort_csv()} or {own_csv}: run "
                        f"`{effort_command(sorted(set(missing) | have | {FIRST}), lib, corner, build)}` first")
    for e in ("rise", "fall"):
        a, b = inverter_tau(main, e), inverter_tau(own, e)
        if a is None or b is None or abs(a - b) > 1e-3 * a:
            raise PathError(f"tau ({e}) of {own_csv} ({b}) differs from {effort_csv()} ({a}): not one fit")
    sources.update({c: str(own_csv) for c in missing})
    return pd.concat([main, own[own.cell.isin(missing)]], ignore_index=True), sources


def inverter_tau(df: pd.DataFrame | None, edge: str) -> float | None:
    """tau (s) of an output edge: the fitted inverter's (every row of one edge carries the same tau)."""
    if df is None:
        return None
    rows = df[(df.cell.str.startswith("inv_")) & (df.edge == edge)]
    return float(rows.tau_ps.iloc[0]) * 1e-12 if len(rows) else None


# --- the path ------------------------------------------------------------------------------

@dataclass
class Stage:
    name: str                    # instance u1..u4
    cell: str                    # full name
    pin: str
    output: str
    side: dict                   # side pins -> 0/1 (non-controlling)
    inverting: bool


def stage_models(cells_: list[str], lib: str, corner: str, build: Path, log=_log) -> dict[str, Cell]:
    """Our cell models (characterised from the rc netlist, into build/ as Release 1 does)."""
    out = {}
    for c in dict.fromkeys(cells_):
        path = paths.out_dir(build, lib, corner, "rc") / f"{c}.json"
        if not path.is_file():
            log(f"path: characterising {c} (rc)")
            characterize_cell(c, lib, corner, "rc", build, log=log)
        out[c] = load_model(path)
    return out


def make_stages(chosen: list[str], models_: dict[str, Cell]) -> list[Stage]:
    stages = []
    for k, (spec, c) in enumerate(zip(STAGES, chosen)):
        m = models_[c]
        out = next(p for p, v in m.pins.items() if v.direction == "output")
        tg = next(t for t in m.pins[out].timing if t.related_pin == spec.pin)
        if tg.timing_sense not in ("negative_unate", "positive_unate"):
            raise PathError(f"{c}: {spec.pin}->{out} is {tg.timing_sense}, the path needs a unate arc")
        stages.append(Stage(f"u{k + 1}", c, spec.pin, out, dict(tg.side_states[0]),
                            tg.timing_sense == "negative_unate"))
    return stages


def pin_cap(model: Cell, pin: str) -> float:
    return float(model.pins[pin].capacitance)


# --- the whole-path ngspice run --------------------------------------------------------------

@dataclass
class Wire:
    """A net of the path modelled as N RC segments (spef.Segments), between stage `after` (0-based)
    output and the next stage's input."""
    after: int
    segments: spef.RCLine


def _ports_line(name: str, cell: str, netlist: Path, conn: dict[str, str]) -> str:
    sub = spicefile.read(netlist)
    missing = [p for p in sub.ports if p not in conn]
    if missing:
        raise PathError(f"{name} ({cell}): ports {missing} not connected ({netlist})")
    return f"X{name} {' '.join(conn[p] for p in sub.ports)} {cell}"


def _rail(v: int) -> str:
    return "vpwr_rail" if v else "vgnd_rail"


def path_deck_fields(stages: list[Stage], load: float, header: Header, build: Path, lib: str,
                     wires: list[Wire] = (), driver: str | None = None) -> dict:
    driver = driver or full(DRIVER, lib)
    nets = {c: _netlist(c, build, lib) for c in dict.fromkeys([driver] + [s.cell for s in stages])}
    used = {d.model for n in nets.values() for d in spicefile.devices(n)}
    section = kit.process_section(header.corner)
    pg = {p: p.lower() for p in header.voltage_map}
    supplies = [f"v{p.lower()} {p.lower()} 0 {bench.num(v)}" for p, v in header.voltage_map.items()]
    supplies += ["vtie_hi vpwr_rail 0 " + bench.num(header.vdd), "vtie_lo vgnd_rail 0 0"]
    dsub = spicefile.read(nets[driver])
    din = next(p for p in dsub.ports if p not in pg and p != "Y")
    driver_line = _ports_line("drv", driver, nets[driver], {**pg, din: "ramp", "Y": "in"})
    wired = {w.after: w for w in wires}
    lines = []
    for k, s in enumerate(stages):
        src = NODES[k] if (k - 1) not in wired else f"{NODES[k]}_far"
        conn = {**pg, s.pin: src, s.output: NODES[k + 1]}
        conn.update({p: _rail(v) for p, v in s.side.items()})
        lines.append(_ports_line(s.name, s.cell, nets[s.cell], conn))
    wl = []
    for w in wires:
        a, b = NODES[w.after + 1], f"{NODES[w.after + 1]}_far"
        wl += w.segments.spice(a, b, f"w{w.after + 1}")
    return {"model_lib": models.subset_library(section, used, build), "section": section,
            "includes": "\n".join(f'.include "{n.resolve()}"' for n in nets.values()),
            "temperature": bench.num(header.temperature), "options": "method=gear reltol=1e-4",
            "supplies": "\n".join(supplies), "driver": driver, "driver_line": driver_line,
            "stages": "\n".join(lines), "wires": "\n".join(wl) or "* none", "load": bench.num(load)}


def ramp_pwl(vdd: float) -> list[tuple[float, float]]:
    """The ideal ramp into the (inverting) driver: falls at T0 (path input rises), rises at T0+HALF.
    Breakpoints every 1/20 of the ramp bound the step while it moves."""
    n = 20
    pts = [(0.0, vdd)]
    pts += [(T0 + DRIVER_RAMP * i / n, vdd * (1 - i / n)) for i in range(n + 1)]
    pts += [(T0 + HALF + DRIVER_RAMP * i / n, vdd * i / n) for i in range(n + 1)]
    return pts + [(TSTOP + 1e-9, vdd)]


@dataclass
class EdgeResult:
    edge: str                   # the path input's edge (= the output's: four inversions)
    input_transition: float     # at node in, Liberty transition (slew thresholds / derate)
    delay: float                # in -> out
    stage_delay: list[float]
    stage_transition: list[float]   # at each stage's output
    node_transition: dict = field(default_factory=dict)


def node_edges(stages: list[Stage], rising: bool) -> list[bool]:
    """Edge at each node, in -> out, for a path input edge."""
    out = [rising]
    for s in stages:
        out.append(not out[-1] if s.inverting else out[-1])
    return out


def measure_path(plot, stages: list[Stage], header: Header, extra_nodes: dict[str, int] = None) -> dict:
    """Per input edge: path delay, stage delays and transitions at the header's thresholds.
    extra_nodes: node -> index of the node it follows (same edge), e.g. a wire's far end."""
    t = plot["time"]
    vdd = header.vdd
    out = {}
    for rising, after in ((True, T0), (False, T0 + HALF)):
        edges = node_edges(stages, rising)
        v = {n: plot[f"v({n})"] for n in NODES}

        def cross(node, r, vv=None):
            pct = header.input_threshold_pct_rise if r else header.input_threshold_pct_fall
            return measure.crossing(t, v[node] if vv is None else vv, vdd * pct / 100, r, after)

        def trans(node, r, vv=None):
            lo, hi = slew_pcts(header, r)
            return measure.transition(t, v[node] if vv is None else vv, vdd, r, lo, hi,
                                      header.slew_derate_from_library, after)
        # stage delay: input crossing (input threshold) to output crossing (output threshold)
        sd, st = [], []
        for k in range(len(stages)):
            ri, ro = edges[k], edges[k + 1]
            src = NODES[k]
            d = measure.delay(t, v[src], v[NODES[k + 1]], vdd, ri, ro,
                              header.input_threshold_pct_rise if ri else header.input_threshold_pct_fall,
                              header.output_threshold_pct_rise if ro else header.output_threshold_pct_fall, after)
            sd.append(d)
            st.append(trans(NODES[k + 1], ro))
        total = measure.delay(t, v["in"], v["out"], vdd, rising, edges[-1],
                              header.input_threshold_pct_rise if rising else header.input_threshold_pct_fall,
                              header.output_threshold_pct_rise if edges[-1] else header.output_threshold_pct_fall,
                              after)
        final = vdd if edges[-1] else 0.0
        window_end = T0 + HALF if rising else TSTOP
        inside = t <= window_end
        ts = measure.settled_time(t[inside], v["out"][inside], final, 0.01 * vdd, after)
        if ts >= window_end:
            raise PathError(f"path output not settled before {window_end:.3g} s ({'rise' if rising else 'fall'})")
        times = {n: cross(n, edges[i]) for i, n in enumerate(NODES)}
        tr = {n: trans(n, edges[i]) for i, n in enumerate(NODES)}
        for node, i in (extra_nodes or {}).items():
            vv = plot[f"v({node})"]
            times[node] = cross(node, edges[i], vv)
            tr[node] = trans(node, edges[i], vv)
        out["rise" if rising else "fall"] = {"delay": total, "stage_delay": sd, "stage_transition": st,
                                             "input_transition": tr["in"], "times": times, "transition": tr}
    return out


def run_path(stages: list[Stage], load: float, header: Header, build: Path, lib: str, name: str,
             wires: list[Wire] = (), log=_log) -> dict:
    """One ngspice transient of the whole path (input rises at T0, falls at T0+HALF)."""
    fields = path_deck_fields(stages, load, header, build, lib, wires)
    title = " -> ".join(short(s.cell) for s in stages) + f", CL {load * 1e15:.3f} fF" + \
        (f", wire after stage {wires[0].after + 1}" if wires else "")
    fields.update(title=title, ramp_pwl=bench.pwl(ramp_pwl(header.vdd)))
    extra = {}
    save = [f"v({n})" for n in NODES]
    for w in wires:
        far = f"{NODES[w.after + 1]}_far"
        extra[far] = w.after + 1
        save.append(f"v({far})")
    a = bench.Analysis(f"path {name}: input rise at {T0:g} s, fall at {T0 + HALF:g} s",
                       f"tran {bench.num(TMAX)} {bench.num(TSTOP)} 0 {bench.num(TMAX)}", save)
    plots, seconds = bench.run(TEMPLATE, fields, [a], build / "path" / "work", name, f"path {name}")
    log(f"path: ngspice {name}: {seconds:.1f} s")
    res = measure_path(plots[0], stages, header, extra)
    res["seconds"] = seconds
    return res


# --- OpenSTA --------------------------------------------------------------------------------

def verilog(stages: list[Stage], module: str = "path") -> str:
    lines = [f"module {module} (in, out);", "  input in;", "  output out;",
             "  wire " + ", ".join(NODES[1:-1]) + ";"]
    for k, s in enumerate(stages):
        conn = [f".{s.pin}({NODES[k]})"] + [f".{p}(1'b{v})" for p, v in s.side.items()] + \
               [f".{s.output}({NODES[k + 1]})"]
        lines.append(f"  {s.cell} {s.name} ({', '.join(conn)});")
    return "\n".join(lines + ["endmodule", ""])


@dataclass
class StaReport:
    delay: dict                  # edge -> path delay (s)
    points: dict                 # edge -> [(pin, incr s, time s, slew s)]
    problems: list[str]
    log: Path


_LINE = re.compile(r"^\s*(?:(?P<cap>[-\d.]+)\s+)?(?P<slew>[-\d.]+)\s+(?P<incr>[-\d.]+)\s+(?P<time>[-\d.]+)\s+[\^v]\s+"
                   r"(?P<pin>\S+)\s+\((?P<what>[^)]*)\)\s*$")


def sta_path(lib_file: Path, stages: list[Stage], header: Header, input_transition: dict, load: float,
             workdir: Path, sdf_file: Path | None = None, spef_file: Path | None = None,
             delay_calc: str = "") -> StaReport:
    """report_checks per input edge (jaggedpin::report_port_path, tcl/sta.tcl); delays in seconds
    (the library's unit applied)."""
    workdir.mkdir(parents=True, exist_ok=True)
    v = workdir / "path.v"
    v.write_text(verilog(stages))
    tu, cu = header.time_unit, header.capacitive_load_unit
    report = (f"jaggedpin::report_port_path -from in -to out -slew_rise {input_transition['rise'] / tu:.9g} "
              f"-slew_fall {input_transition['fall'] / tu:.9g} -load {load / cu:.9g}")
    if sdf_file:
        report += f" -sdf {{{Path(sdf_file).resolve()}}}"
    if spef_file:
        report += f" -spef {{{Path(spef_file).resolve()}}}"
    if delay_calc:
        report += f" -delay_calc {delay_calc}"
    script = tools.sta_script(
        f"jaggedpin::read_design -liberty {tools.tcl_list([Path(lib_file).resolve()])} -verilog {v.resolve()} -top path",
        report)
    out = tools.run_sta(script, workdir)
    probs = tools.problems(out)
    delay, points = {}, {}
    for edge in ("rise", "fall"):
        if f"jaggedpin-path {edge}" not in out:
            probs.append(f"no report for the {edge} edge")
            continue
        block = out.split(f"jaggedpin-path {edge}")[1].split("jaggedpin-path")[0]
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", block, re.MULTILINE)
        if not m:
            probs.append(f"no data arrival time for the {edge} edge")
            continue
        delay[edge] = float(m.group(1)) * tu
        pts = []
        for line in block.splitlines():
            lm = _LINE.match(line)
            if lm:
                pts.append((lm.group("pin"), float(lm.group("incr")) * tu, float(lm.group("time")) * tu,
                            float(lm.group("slew")) * tu))
        points[edge] = pts
    return StaReport(delay, points, probs, workdir / "sta.log")


# --- SDF from our own measured delays ----------------------------------------------------------

def liberty_stage_delays(models_: dict, stages: list[Stage], spice: dict, load: float) -> dict:
    """IOPATH delays from our Liberty tables (interpolated as OpenSTA does) at each stage's actual
    input transition, as the whole-path ngspice run measured it, and its load: the next stage's
    Liberty pin capacitance (CL for the last).  Returns {stage name: {'rise': s, 'fall': s}} by
    output edge."""
    out = {s.name: {} for s in stages}
    for edge in ("rise", "fall"):
        edges = node_edges(stages, edge == "rise")
        tr = spice[edge]["transition"]
        for k, s in enumerate(stages):
            cl = load if k == len(stages) - 1 else pin_cap(models_[stages[k + 1].cell], stages[k + 1].pin)
            tg = next(t for t in models_[s.cell].pins[s.output].timing if t.related_pin == s.pin)
            oe = "rise" if edges[k + 1] else "fall"
            tab = tg.tables[f"cell_{oe}"]
            out[s.name][oe] = interpolate(tab.index_1, tab.index_2, tab.values, tr[NODES[k]], cl)
    return out


def spice_stage_delays(stages: list[Stage], spice: dict) -> dict:
    """IOPATH delays as the whole-path ngspice run measured them, stage by stage, by output edge."""
    out = {s.name: {} for s in stages}
    for edge in ("rise", "fall"):
        edges = node_edges(stages, edge == "rise")
        for k, s in enumerate(stages):
            out[s.name]["rise" if edges[k + 1] else "fall"] = spice[edge]["stage_delay"][k]
    return out


def sdf_cells(stages: list[Stage], delays: dict) -> list[sdf.CellDelay]:
    return [sdf.CellDelay(s.name, s.cell, [sdf.IOPath(s.pin, s.output, delays[s.name]["rise"],
                                                      delays[s.name]["fall"])]) for s in stages]


# --- effort predictions ----------------------------------------------------------------------

def predict(stages: list[Stage], cins: dict, load: float, params, label: str) -> dict:
    """d = sum tau_e (g_i h_i + p_i) over the stages per path input edge; h_i = C_out / C_in from the
    stages' input capacitance in the effort study's units (cins[(cell, pin)], input_cap; CL at the end).
    params(stage_index, stage, output_edge) -> dict(g, p, tau) or None; a missing parameter leaves the
    figure None (never a default)."""
    missing = [(s.cell, s.pin) for s in stages if (s.cell, s.pin) not in cins]
    if missing:
        raise PathError(f"{label}: no input capacitance (input_cap) of {missing}")
    out = {}
    for edge in ("rise", "fall"):
        edges = node_edges(stages, edge == "rise")
        total, terms = 0.0, []
        for k, s in enumerate(stages):
            cin = cins[(s.cell, s.pin)]
            cout = load if k == len(stages) - 1 else cins[(stages[k + 1].cell, stages[k + 1].pin)]
            oe = "rise" if edges[k + 1] else "fall"
            prm = params(k, s, oe)
            if prm is None or prm.get("tau") is None:
                total = None
                terms.append(None)
                continue
            h = cout / cin
            d = prm["tau"] * (prm["g"] * h + prm["p"])
            terms.append({"stage": s.name, "edge": oe, "h": h, **prm, "d": d})
            if total is not None:
                total += d
        out[edge] = {"delay": total, "terms": terms, "label": label}
    return out


# --- the whole flow -------------------------------------------------------------------------

@dataclass
class WireSpec:
    after: int = 1               # the net n2: nand3 output -> nor2 input
    layer: str = "met1"
    length_um: float = 1000.0
    segments: int = 20


def textbook_sizing(lib: str, corner: str, build: Path, log=_log) -> tuple[Sizing, dict, list[dict]]:
    """The path sized by logical effort with textbook g, from the candidates' measured Cin at `corner`:
    (sizing, candidates per family, Cin rows)."""
    cands: dict[str, list[tuple[str, float]]] = {}
    cin_rows = []
    for fam, sizes in SIZES.items():
        pin = next(s.pin for s in STAGES if s.family == fam)
        for n in sizes:
            c = full(f"{fam}_{n}", lib)
            r = input_cap(c, pin, lib, corner, build, log)
            cands.setdefault(fam, []).append((c, r["cin"]))
            cin_rows.append(r)
    cin1 = dict(cands["inv"])[full(FIRST, lib)]
    return size_path([s.g_textbook for s in STAGES], cin1, cands, full(FIRST, lib), "textbook g"), cands, cin_rows


def fitted_sizing(eff: pd.DataFrame | None, chosen: list[str], cin1: float, cands: dict, lib: str) -> Sizing | None:
    """The sizing with fitted g, or None without fits: a family's g is the mean of its fitted cell's
    two output edges (g does not depend on size)."""
    if eff is None:
        return None
    gs = []
    for s_, c in zip(STAGES, chosen):
        vals = [fitted(eff, c, s_.pin, e) for e in ("rise", "fall")]
        gs.append(float(np.mean([v["g"] for v in vals])) if all(vals) else None)
    if all(g is not None for g in gs):
        return size_path(gs, cin1, cands, full(FIRST, lib), "fitted g")
    return None


def run(lib: str = kit.DEFAULT_LIB, corner: str = kit.DEFAULT_CORNER, build: Path | str = "build",
        wire: WireSpec = WireSpec(), log=_log, left: list[gaps.LeftOut] | None = None) -> dict:
    """Size, characterise and gate the path's models, simulate the whole path, predict it by effort; where
    every stage model is written, time it with OpenSTA on their merged library (Liberty, SDF, SPEF): the
    results that report.write turns into reports/path.md.  res["model_verdicts"]: every gate of each
    model the study would write (the chosen cells, and the fitted sizing's); res["why_not"]: why OpenSTA
    did not run ("" when it ran; res["sta"], res["sdf"] and res["wire"] are None then).  left: GAPS.md's
    left-out rows by default."""
    t_start = time.perf_counter()
    build = Path(build)
    header = kit.header(lib, corner)
    # 1. candidates' input capacitance, the sizing, and the fitted g, p, tau (Release 2) with their sizing
    sizing_tb, cands, cin_rows = textbook_sizing(lib, corner, build, log)
    cin1 = sizing_tb.cin1
    chosen = sizing_tb.cells
    load = sizing_tb.load
    eff, eff_sources = fitted_table([short(c) for c in chosen], lib, corner, build, log)
    sizing_fit = fitted_sizing(eff, chosen, cin1, cands, lib)
    alt_cells = sizing_fit.cells if sizing_fit is not None and sizing_fit.cells != chosen else []
    # 2. our models of every cell the study would write into its libraries, and their gates: OpenSTA
    # times the path on models of the written library only
    models_ = stage_models(chosen + alt_cells + [full(DRIVER, lib)], lib, corner, build, log)
    gated = written.gate(chosen + alt_cells, lib, corner, build, log, left)
    why = written.why_not(written.not_written(chosen, lib, corner, gated))
    stages = make_stages(chosen, models_)
    # 3. ngspice, the whole path
    spice = run_path(stages, load, header, build, lib, "path", log=log)
    in_tr = {e: spice[e]["input_transition"] for e in ("rise", "fall")}
    # 4. effort predictions
    def fit_params(k, s, oe):
        return fitted(eff, s.cell, s.pin, oe)

    def tb_params(k, s, oe):
        tau = inverter_tau(eff, oe)
        return {"g": STAGES[k].g_textbook, "p": STAGES[k].p_textbook, "tau": tau} if tau else None
    cins = {(r["cell"], r["pin"]): r["cin"] for r in cin_rows}
    pred_fit = predict(stages, cins, load, fit_params, "fitted g, p, tau")
    pred_tb = predict(stages, cins, load, tb_params, "textbook g, p; fitted tau")
    # 5. OpenSTA on the written library of the stage models: Liberty; SDF from our Liberty at the ngspice
    # slews and from the ngspice stage delays; the wire (SPEF, Elmore, OpenSTA, ngspice)
    lib_file, sta, sdf_runs, wire_res = build / "path" / "path.lib", None, None, None
    if why:
        log(f"path: OpenSTA not run: {why}")
        _forget(lib_file, *(build / "path" / f"path.{n}.sdf" for n in ("liberty", "spice")), build / "path" / "path.spef")
    else:
        merge(list(dict.fromkeys(chosen)), lib, corner, "rc", build, lib_file, left=left)
        sta = sta_path(lib_file, stages, header, in_tr, load, build / "path" / "sta_liberty")
        sdf_runs = {}
        for name, delays in (("liberty", liberty_stage_delays(models_, stages, spice, load)),
                             ("spice", spice_stage_delays(stages, spice))):
            f = sdf.write_sdf(build / "path" / f"path.{name}.sdf", "path", sdf_cells(stages, delays), header)
            rep = sta_path(lib_file, stages, header, in_tr, load, build / "path" / f"sta_sdf_{name}", sdf_file=f)
            sdf_runs[name] = {"file": f, "delays": delays, "sta": rep}
        wire_res = wire_study(stages, models_, load, header, lib_file, in_tr, build, lib, wire, log)
    # 6. the fitted sizing's path, where it picks other cells: the same figures (OpenSTA only on its
    # written library)
    alt = None
    if alt_cells:
        alt_stages = make_stages(alt_cells, models_)
        alt_eff, alt_src = fitted_table([short(c) for c in alt_cells], lib, corner, build, log)
        alt_spice = run_path(alt_stages, load, header, build, lib, "path_fit", log=log)
        alt_why = written.why_not(written.not_written(alt_cells, lib, corner, gated))
        alt_lib, alt_sta = build / "path" / "path_fit.lib", None
        if alt_why:
            _forget(alt_lib)
        else:
            merge(list(dict.fromkeys(alt_cells)), lib, corner, "rc", build, alt_lib, left=left)
            alt_tr = {e: alt_spice[e]["input_transition"] for e in ("rise", "fall")}
            alt_sta = sta_path(alt_lib, alt_stages, header, alt_tr, load, build / "path" / "sta_fit")
        alt = {"stages": alt_stages, "spice": alt_spice, "effort_sources": alt_src, "why_not": alt_why,
               "sta": alt_sta, "pred_fit": predict(alt_stages, cins, load,
                                                   lambda k, s_, oe: fitted(alt_eff, s_.cell, s_.pin, oe), "fitted g, p, tau")}
    model_cells = list(dict.fromkeys(chosen + alt_cells))
    res = {"header": header, "cin": cin_rows, "cin_file": build / "path" / "cin.json", "sizing": sizing_tb,
           "sizing_fit": sizing_fit, "stages": stages, "models": models_, "model_cells": model_cells, "model_verdicts": gated,
           "made": written.made(model_cells, lib, corner, build), "why_not": why, "load": load,
           "lib_file": None if why else lib_file, "spice": spice, "sta": sta,
           "pred_fit": pred_fit, "pred_tb": pred_tb, "sdf": sdf_runs, "wire": wire_res,
           "effort": eff, "effort_sources": eff_sources, "alt": alt, "seconds": time.perf_counter() - t_start}
    return res


def _forget(*files: Path) -> None:
    """Remove what an earlier run wrote and this one does not: no stale library or SDF stays behind."""
    for f in files:
        f.unlink(missing_ok=True)


def wire_study(stages, models_, load, header, lib_file, in_tr, build, lib, ws: WireSpec, log=_log) -> dict:
    """One net as a distributed RC line: Elmore, OpenSTA with its SPEF (two delay calculators), and
    ngspice with the same network; wire delay = arrival at the receiver pin - at the driver pin."""
    rc = spef.layer_rc(ws.layer)
    line = spef.RCLine(rc, ws.length_um * 1e-6, ws.segments)
    drv, rcv = stages[ws.after], stages[ws.after + 1]
    c_pin = pin_cap(models_[rcv.cell], rcv.pin)
    net = NODES[ws.after + 1]
    spef_file = spef.write_spef(build / "path" / "path.spef", "path", [spef.Net(
        net, f"{drv.name}:{drv.output}", drv.cell, [(f"{rcv.name}:{rcv.pin}", rcv.cell)], line)], header)
    spice = run_path(stages, load, header, build, lib, "path_wire", [Wire(ws.after, line)], log)
    far = f"{net}_far"
    out = {"spec": ws, "rc": rc, "magic": spef.magic_rc(ws.layer) if ws.layer.startswith("met") else None,
           "line": line, "spef": spef_file, "receiver_pin_cap": c_pin,
           "elmore": line.elmore(c_pin), "spice": spice, "sta": {}}
    for edge in ("rise", "fall"):
        t = spice[edge]["times"]
        out.setdefault("spice_wire", {})[edge] = t[far] - t[net]
    for calc in WIRE_CALCS:
        rep = sta_path(lib_file, stages, header, in_tr, load, build / "path" / f"sta_spef_{calc or 'default'}",
                       spef_file=spef_file, delay_calc=calc)
        wd = {}
        for edge, pts in rep.points.items():
            byname = {p[0]: p for p in pts}
            a, b = byname.get(f"{drv.name}/{drv.output}"), byname.get(f"{rcv.name}/{rcv.pin}")
            if a and b:
                wd[edge] = b[2] - a[2]
        out["sta"][calc or "default"] = {"report": rep, "wire": wd}
    return out
