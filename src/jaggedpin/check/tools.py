"""Our Liberty files through the tools that read them: OpenSTA and Yosys.

Both tools exit 0 after warnings, so a check reads their output: any Warning or Error line
is a failure, and OpenSTA must report a path through every cell.  One gate per tool (sta_gate,
yosys_gate) judges a run; `jaggedpin check`, the release tests and their positive controls call it.
A registered design (issue 21) is mapped with dfflibmap onto the library's flops and timed from its
SDC's clock (register_gate), and its clock-to-Q stages are compared with the shipped library's on the
same netlist (clock_to_q_verdicts).
"""
from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path
from .. import guards
from ..errors import JaggedpinError
from ..model import Cell
from ..model import function as fn
from ..report import bounds, gaps

ROOT = Path(__file__).resolve().parents[3]
TCL = ROOT / "tcl"
_PROBLEM = re.compile(r"^.*\b(warning|error)\b.*$", re.IGNORECASE | re.MULTILINE)
# ABC prints this for every purely combinational network it maps (its retiming step has nothing
# to do): it says nothing about the library, so it is the one warning not counted.
_BENIGN = ("ABC: Warning: The network is combinational",)
# how sta_check names a cell with timing that got no path (sta_problems counts the unnamed ones)
NO_PATH = "no path reported through"
# Yosys's own register and latch types, fine ($_DFF_P_, $_SDFFE_PP0P_, $_DLATCH_N_, $_SR_NN_ ...) and
# coarse ($dff, $sdffe, $adff, $dlatch, $sr ...): one left in a mapped netlist is a register
# dfflibmap did not put onto a library cell.
YOSYS_REGISTER = re.compile(r"^\$_?(?:[A-Z]*DFF|[a-z]*dff|DLATCH|dlatch|SR_|sr$)")
# Issue 20: a tool's run over our Liberty has no problem at all (0 problems pass, 1 fails).
CLEAN = bounds.Bound(0, "", below=True)
SHOWN = 3       # problems a verdict's detail names; the rest are counted


class ToolError(JaggedpinError):
    """A tool did not read our files cleanly, or gave no path/cells where it should."""


@dataclass
class StaPath:
    instance: str
    cell: str
    arrival: float          # library time unit
    text: str = ""


@dataclass
class StaResult:
    paths: list[StaPath] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)
    stdout: str = ""


def problems(text: str) -> list[str]:
    """Warning and Error lines of a tool's output."""
    return [m.group(0).strip() for m in _PROBLEM.finditer(text)
            if not m.group(0).strip().startswith(_BENIGN)]


def run_sta(script: str, workdir: Path) -> str:
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "run.tcl"
    path.write_text(script)
    try:
        proc = guards.run("OpenSTA", ["sta", "-no_init", "-exit", str(path.resolve())], workdir, guards.OPENSTA_S,
                          capture_output=True, text=True)
    except FileNotFoundError as e:
        raise ToolError("sta (OpenSTA) is not on PATH") from e
    out = proc.stdout + proc.stderr
    (workdir / "sta.log").write_text(out)
    if proc.returncode != 0:
        raise ToolError(f"sta exited {proc.returncode} on {path}: {out[-2000:]}")
    return out


def tcl_list(items) -> str:
    return "{" + " ".join(f"{{{i}}}" for i in items) + "}"


def sta_script(*commands: str) -> str:
    """An OpenSTA script that sources tcl/sta.tcl and runs the given commands (jaggedpin:: procs)."""
    return f"source {TCL / 'sta.tcl'}\n" + "\n".join(commands) + "\n"


_POINT = re.compile(r"^\s*(?:(?P<cap>[-\d.]+)\s+)?(?P<slew>[-\d.]+)\s+(?P<incr>[-\d.]+)\s+(?P<time>[-\d.]+)\s+[\^v]\s+"
                    r"(?P<pin>\S+)\s+\((?P<what>[^)]*)\)\s*$")


@dataclass
class PortPath:
    """One path of jaggedpin::report_port_path (tcl/sta.tcl): arrival and, per pin on the path,
    (pin, incr, time, slew), all in the library's time unit; None where no arrival was reported."""
    arrival: float | None
    points: list[tuple[str, float, float, float]]


def port_paths(out: str) -> dict[str, PortPath]:
    """report_port_path's blocks of an OpenSTA output, by their marker text ("[<tag> ]<edge>")."""
    found = {}
    parts = re.split(r"^jaggedpin-path (.*)$", out, flags=re.MULTILINE)
    for mark, block in zip(parts[1::2], parts[2::2]):
        m = re.search(r"^\s*([-0-9.]+)\s+data arrival time", block, re.MULTILINE)
        points = [(p.group("pin"), float(p.group("incr")), float(p.group("time")), float(p.group("slew")))
                  for p in map(_POINT.match, block.splitlines()) if p]
        found[mark.strip()] = PortPath(float(m.group(1)) if m else None, points)
    return found


def has_timing(model: Cell) -> bool:
    """Whether OpenSTA can time a path through the cell (tie cells and decaps have no timing)."""
    return any(model.pins[o].timing for o in model.outputs)


def cell_pins(model: Cell) -> tuple[list[str], list[str]]:
    return model.inputs, model.outputs


def one_of_each(models: list[Cell]) -> str:
    """A Verilog netlist with one instance of every cell, each pin on a port of its own."""
    ports, body = [], []
    for k, m in enumerate(models):
        ins, outs = cell_pins(m)
        conns = []
        for p in ins + outs:
            net = f"u{k}_{p.lower()}"
            ports.append(("input" if p in ins else "output", net))
            conns.append(f".{p}({net})")
        body.append(f"  {m.name} u{k} ({', '.join(conns)});")
    decl = [f"  {d} {n};" for d, n in ports]
    return ("module top (" + ", ".join(n for _, n in ports) + ");\n" + "\n".join(decl) + "\n" +
            "\n".join(body) + "\nendmodule\n")


def sta_check(lib_files: list[Path], models: list[Cell], workdir: Path,
              input_transition: float, load: float) -> StaResult:
    """Read the libraries in OpenSTA and report a path through each cell of `models` that has timing
    (tie cells and decaps have none; they are read and linked all the same)."""
    workdir.mkdir(parents=True, exist_ok=True)
    verilog = workdir / "top.v"
    verilog.write_text(one_of_each(models))
    timed = [k for k, m in enumerate(models) if has_timing(m)]
    insts = [f"u{k}" for k in timed]
    outs = [next(o for o in models[k].outputs if models[k].pins[o].timing) for k in timed]
    script = sta_script(
        f"jaggedpin::read_design -liberty {tcl_list(Path(p).resolve() for p in lib_files)} "
        f"-verilog {verilog.resolve()} -top top",
        f"jaggedpin::report_cell_paths -instances {tcl_list(insts)} -outputs {tcl_list(outs)} "
        f"-input_transition {input_transition:g} -load {load:g}")
    out = run_sta(script, workdir)
    res = StaResult(problems=problems(out), stdout=out)
    blocks = out.split("jaggedpin-path ")[1:]
    for n, k in enumerate(timed):      # a block per instance, in order; a missing one is named too
        block = blocks[n] if n < len(blocks) else ""
        t = re.search(r"^\s*([-0-9.]+)\s+data arrival time", block, re.MULTILINE)
        if not t:
            res.problems.append(f"{NO_PATH} u{k} ({models[k].name})")
            continue
        res.paths.append(StaPath(f"u{k}", models[k].name, float(t.group(1)), block))
    if len(blocks) > len(timed):
        res.problems.append(f"OpenSTA reported {len(blocks)} paths for {len(timed)} instances")
    return res


@dataclass
class YosysResult:
    cells: dict[str, int]
    problems: list[str]
    stdout: str
    netlist: Path


def yosys_map(liberty: Path, design: Path, top: str, workdir: Path, dont_use=()) -> YosysResult:
    """Map a design onto the library (registers with dfflibmap, the rest with abc, which leaves out the
    cells in dont_use); report the cells `stat` counts.  A register the library has no flop for stops
    Yosys: ToolError."""
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}.mapped.v"
    script = (f"source {TCL / 'yosys.tcl'}\n"
              f"jaggedpin::map_design -design {{{Path(design).resolve()}}} -top {top} "
              f"-liberty {{{Path(liberty).resolve()}}} -dont_use {tcl_list(dont_use)} "
              f"-netlist {{{netlist.resolve()}}}\n")
    ys = workdir / f"{top}.tcl"
    ys.write_text(script)
    try:
        proc = guards.run("Yosys", ["yosys", "-q", "-l", str((workdir / f"{top}.log").resolve()), "-c", str(ys.resolve())],
                          workdir, guards.YOSYS_S, capture_output=True, text=True,
                          env={**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"})
    except FileNotFoundError as e:
        raise ToolError("yosys is not on PATH") from e
    log = (workdir / f"{top}.log").read_text() if (workdir / f"{top}.log").exists() else ""
    out = proc.stdout + proc.stderr + log
    if proc.returncode != 0:
        raise ToolError(f"yosys exited {proc.returncode} mapping {design}: {out[-2000:]}")
    stat = out[out.rfind(f"=== {top} ==="):] if f"=== {top} ===" in out else ""
    counts = {}
    for m in re.finditer(r"^\s+(\d+)\s+(?:[\d.]+|-)\s+(\S+)\s*$", stat, re.MULTILINE):
        if m.group(2) not in ("wires", "ports", "cells", "memories", "processes"):
            counts[m.group(2)] = int(m.group(1))
    return YosysResult(counts, problems(out), out, netlist)


# What Yosys's abc needs of a library to map onto it, measured with Yosys 0.69 on subsets of our hd
# cells: without an inverter or without a buffer it stops with "ABC failed with status B", without a
# two-input AND, OR, NAND or NOR with "status 6".  Each need: a name and the truth tables that meet it
# (outputs over the input states in counting order, function.states).
ABC_NEEDS = {"inverter": {(1, 0)}, "buffer": {(0, 1)},
             "two-input AND, OR, NAND or NOR": {(0, 0, 0, 1), (0, 1, 1, 1), (1, 1, 1, 0), (1, 0, 0, 0)}}


def abc_missing(models: list[Cell]) -> list[str]:
    """What abc needs that the library lacks (ABC_NEEDS), among its single-output combinational cells."""
    tables = set()
    for m in models:
        if m.sequential or len(m.outputs) != 1 or m.pins[m.outputs[0]].three_state:
            continue
        f = m.pins[m.outputs[0]].function
        if f:
            tables.add(tuple(fn.eval_function(f, s) for s in fn.states(m.inputs)))
    return [need for need, ok in ABC_NEEDS.items() if not tables & ok]


def sta_problems(result: StaResult, n_timed: int) -> list[str]:
    """Everything wrong with an OpenSTA run over a library whose n_timed cells have timing: its
    Warning/Error lines, each such cell without a path, and any path that arrives at or before 0."""
    found = list(result.problems)
    short = n_timed - len(result.paths) - sum(1 for p in found if p.startswith(NO_PATH))
    if short > 0:
        found.append(f"{short} of {n_timed} cells with timing have no path")
    if len(result.paths) > n_timed:
        found.append(f"{len(result.paths)} paths reported for {n_timed} cells with timing")
    found += [f"path through {p.instance} ({p.cell}) arrives at {p.arrival:g}, not after 0"
              for p in result.paths if not p.arrival > 0]
    return found


def yosys_problems(result: YosysResult, ours: set[str], flops: set[str] = frozenset(),
                   registers: int = 0) -> list[str]:
    """Everything wrong with a Yosys mapping onto our library (cell names `ours`): its Warning/Error
    lines, each mapped cell that is not ours (a Yosys register type dfflibmap left is named as one),
    and a mapping that `stat` counts no cell of.  With `flops` (our flop cells), the design's
    `registers` must be exactly that many of them."""
    found = list(result.problems)
    for c in sorted(result.cells):
        if c in ours:
            continue
        found.append(f"register left unmapped by dfflibmap: {c} x{result.cells[c]}" if YOSYS_REGISTER.match(c)
                     else f"not one of our cells: {c}")
    if flops:
        mapped = sum(n for c, n in result.cells.items() if c in flops)
        if mapped != registers:
            found.append(f"{mapped} of our flops ({', '.join(sorted(flops))}) mapped, "
                         f"the design has {registers} registers")
    if not result.cells:
        found.append(f"stat counted no cells in the mapped design (log: {result.netlist.parent})")
    return found


def _clean_verdict(gap_id: str, check: str, found: list[str], summary: str) -> bounds.Verdict:
    """The number of problems against CLEAN (report.bounds.judge: GAPS.md's rule); the detail names
    the first SHOWN problems, or says what a clean run showed."""
    more = f"; and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
    detail = "; ".join(found[:SHOWN]) + more if found else summary
    return bounds.judge(gap_id, check, len(found), CLEAN, detail=detail)


def sta_gate(label: str, result: StaResult, n_timed: int) -> bounds.Verdict:
    """OpenSTA's reading of one library (`label`, its n_timed cells with timing): 0 problems
    (sta_problems) pass; gap id tools/opensta/<label>."""
    return _clean_verdict(f"tools/opensta/{label}", f"OpenSTA reads {label}, a path per cell",
                          sta_problems(result, n_timed),
                          f"{len(result.paths)}/{n_timed} cells with timing have a path, 0 warnings")


def yosys_gate(label: str, result: YosysResult, ours: set[str], flops: set[str] = frozenset(),
               registers: int = 0) -> bounds.Verdict:
    """A Yosys mapping onto our library (`label`: library and design; `ours`: its cell names; with
    `flops`, the design's `registers` mapped onto them): 0 problems (yosys_problems) pass; gap id
    tools/yosys/<label>."""
    what = "dfflibmap and abc map" if flops else "Yosys abc maps"
    flopped = f", {registers} of them our flops" if flops else ""
    return _clean_verdict(f"tools/yosys/{label}", f"{what} {label} onto our cells",
                          yosys_problems(result, ours, flops, registers),
                          f"{sum(result.cells.values())} cells, all ours{flopped}, 0 warnings")


# --- a registered design: flops mapped by dfflibmap, timed from its SDC's clock (issue 21) --------

@dataclass(frozen=True)
class Registered:
    """A design with registers: its Verilog, its SDC (tests/cases) and how many register bits it has."""
    name: str
    verilog: Path
    sdc: Path
    registers: int


@dataclass(frozen=True)
class Flop:
    """A flop cell's clock: the pin its ff group's clocked_on names, and the edge that launches
    (rise when clocked_on is true with the pin high)."""
    clock: str
    edge: str


# an edge group's timing_type for the edge its ff group's clock launches on
EDGE_TYPE = {"rise": "rising_edge", "fall": "falling_edge"}
NS = 1e-9       # the SDC's `set_units -time ns` (OpenSTA warns when the library's unit is not it)


def flops(models: list[Cell]) -> dict[str, Flop]:
    """The library's flop cells (those with an ff group), by name, with their clock."""
    found = {}
    for m in models:
        if m.ff is None:
            continue
        try:
            clock = fn.ff_clock(m.ff.clocked_on, m.pins)
        except fn.FunctionError as e:
            raise ToolError(f"{m.name}: {e}") from None
        found[m.name] = Flop(clock, "rise" if fn.eval_function(m.ff.clocked_on, {clock: 1}) else "fall")
    return found


def edge_group_problems(models: list[Cell]) -> list[str]:
    """Each flop output with no edge group (rising_edge for a rise-clocked ff) from its clock: OpenSTA
    times a `combinational` clock-to-output group of an ff cell exactly as an edge group and says
    nothing, so the Liberty itself is read for it."""
    found = []
    for name, f in flops(models).items():
        m = next(m for m in models if m.name == name)
        for out in m.outputs:
            if not any(t.related_pin == f.clock and t.timing_type == EDGE_TYPE[f.edge] for t in m.pins[out].timing):
                kinds = sorted({t.timing_type for t in m.pins[out].timing if t.related_pin == f.clock})
                found.append(f"{name} {out}: no {EDGE_TYPE[f.edge]} group from {f.clock} "
                             f"({', '.join(kinds) or 'none from it'}; clocked_on {m.ff.clocked_on!r})")
    return found


@dataclass
class Point:
    """One pin of a reported path: times in seconds."""
    pin: str
    cell: str
    edge: str               # rise, fall
    incr: float
    time: float


@dataclass
class RegisterPath:
    """One path of jaggedpin::report_register_paths (tcl/sta.tcl), from a register's clock pin to an
    output port on one of its edges; times in seconds, None where OpenSTA reported none."""
    port: str
    edge: str
    clock: str | None = None        # the launching clock and its edge ("clock clk (rise edge)")
    launch: str | None = None
    startpoint: str = ""
    endpoint: str = ""
    arrival: float | None = None
    required: float | None = None
    points: list[Point] = field(default_factory=list)
    text: str = ""


@dataclass
class ClockToQ:
    """A path's clock-to-Q stage: a flop's clock pin, then its output; delay in seconds."""
    instance: str
    cell: str
    output: str
    edge: str               # the output's edge
    delay: float


@dataclass
class RegisterTiming:
    paths: list[RegisterPath]
    registers: bool         # OpenSTA found a register clock pin
    problems: list[str]     # the run's Warning/Error lines
    stdout: str


_REG_POINT = re.compile(r"^\s*(?:[-\d.]+\s+)?[-\d.]+\s+(?P<incr>[-\d.]+)\s+(?P<time>[-\d.]+)\s+(?P<edge>[\^v])\s+"
                        r"(?P<pin>\S+)\s+\((?P<cell>[^)]*)\)\s*$", re.MULTILINE)
NO_REGISTERS = "jaggedpin-no-registers"


def register_paths(out: str) -> list[RegisterPath]:
    """report_register_paths' blocks of an OpenSTA output, in order."""
    found = []
    parts = re.split(r"^jaggedpin-path (\S+) (rise|fall)$", out, flags=re.MULTILINE)
    for port, edge, block in zip(parts[1::3], parts[2::3], parts[3::3]):
        p = RegisterPath(port, edge, text=block)
        arrival = re.search(r"^\s*([-\d.]+)\s+data arrival time", block, re.MULTILINE)
        if arrival:
            launched = block[:arrival.start()]
            clock = re.search(r"clock (\S+) \((rise|fall) edge\)", launched)
            if clock:
                p.clock, p.launch = clock.groups()
            p.arrival = float(arrival.group(1)) * NS
            p.points = [Point(m.group("pin"), m.group("cell"), "rise" if m.group("edge") == "^" else "fall",
                              float(m.group("incr")) * NS, float(m.group("time")) * NS)
                        for m in _REG_POINT.finditer(launched)]
        required = re.search(r"^\s*([-\d.]+)\s+data required time", block, re.MULTILINE)
        p.required = float(required.group(1)) * NS if required else None
        for key in ("startpoint", "endpoint"):
            m = re.search(rf"^{key.capitalize()}: (.*)$", block, re.MULTILINE)
            setattr(p, key, m.group(1).strip() if m else "")
        found.append(p)
    return found


def sta_registers(lib_files: list[Path], netlist: Path, top: str, sdc: Path, workdir: Path) -> RegisterTiming:
    """A mapped registered design read in OpenSTA with the libraries and its SDC: the path from the
    registers' clock pins to each output port, on each of its edges."""
    script = sta_script(
        f"jaggedpin::read_design -liberty {tcl_list(Path(p).resolve() for p in lib_files)} "
        f"-verilog {Path(netlist).resolve()} -top {top}",
        f"jaggedpin::report_register_paths -sdc {{{Path(sdc).resolve()}}}")
    out = run_sta(script, workdir)
    return RegisterTiming(register_paths(out), NO_REGISTERS not in out.splitlines(), problems(out), out)


@dataclass
class RegisterCheck:
    """The worst setup (max) or hold (min) check at a register's data pin: the library's setup or hold
    time OpenSTA took from the capturing flop's table, the slack, the data pin's slew and the endpoint
    (seconds); None where the report has no such line."""
    kind: str
    endpoint: str = ""
    library_time: float | None = None
    slack: float | None = None
    data_slew: float | None = None
    data_rising: bool | None = None
    data_pin: str = ""
    text: str = ""

    @property
    def constraint(self) -> float | None:
        """The setup or hold time itself: OpenSTA prints the setup time as a negative delay (the data
        is required that long before the edge) and the hold time as a positive one."""
        if self.library_time is None:
            return None
        return -self.library_time if self.kind == "max" else self.library_time


_CHECK_NAME = {"max": "setup", "min": "hold"}


def register_checks(out: str) -> dict[str, RegisterCheck]:
    """report_register_checks' blocks of an OpenSTA output, by kind (max: setup, min: hold)."""
    found = {}
    parts = re.split(r"^jaggedpin-check (max|min)$", out, flags=re.MULTILINE)
    for kind, block in zip(parts[1::2], parts[2::2]):
        c = RegisterCheck(kind, text=block)
        end = re.search(r"^Endpoint: (\S+)", block, re.MULTILINE)
        lib = re.search(rf"^\s*([-\d.]+)\s+[-\d.]+\s+library {_CHECK_NAME[kind]} time", block, re.MULTILINE)
        slack = re.search(r"^\s*([-\d.]+)\s+slack \((MET|VIOLATED)\)", block, re.MULTILINE)
        if end:
            c.endpoint = end.group(1)
        arrival = re.search(r"^\s*[-\d.]+\s+data arrival time", block, re.MULTILINE)
        # the data pin: the arrival path's last point (slew, incr, time, edge, pin)
        pins = list(re.finditer(r"^\s*([-\d.]+)\s+[-\d.]+\s+[-\d.]+\s+([\^v])\s+(\S+)\s+\(",
                                block[:arrival.start()] if arrival else "", re.MULTILINE))
        if pins:
            c.data_pin = pins[-1].group(3)
            c.data_slew = float(pins[-1].group(1)) * NS
            c.data_rising = pins[-1].group(2) == "^"
        c.library_time = float(lib.group(1)) * NS if lib else None
        c.slack = float(slack.group(1)) * NS if slack else None
        found[kind] = c
    return found


def sta_register_checks(lib_files: list[Path], netlist: Path, top: str, sdc: Path, workdir: Path
                        ) -> tuple[dict[str, RegisterCheck], list[str]]:
    """A mapped registered design in OpenSTA with its SDC: the worst setup and hold checks at its
    registers' data pins (register_checks), and the run's Warning/Error lines."""
    script = sta_script(
        f"jaggedpin::read_design -liberty {tcl_list(Path(p).resolve() for p in lib_files)} "
        f"-verilog {Path(netlist).resolve()} -top {top}",
        f"read_sdc {{{Path(sdc).resolve()}}}",
        "jaggedpin::report_register_checks")
    out = run_sta(script, workdir)
    return register_checks(out), problems(out)


def clock_to_q(path: RegisterPath, flops: dict[str, Flop]) -> ClockToQ | None:
    """The path's clock-to-Q stage: its first point on a flop's clock pin and the next point, an
    output of the same instance; None when the path has none."""
    for a, b in zip(path.points, path.points[1:]):
        inst, _, pin = a.pin.rpartition("/")
        if a.cell in flops and pin == flops[a.cell].clock and b.cell == a.cell and b.pin.rpartition("/")[0] == inst:
            return ClockToQ(inst, a.cell, b.pin.rpartition("/")[2], b.edge, b.incr)
    return None


def register_problems(timing: RegisterTiming, flops: dict[str, Flop]) -> list[str]:
    """Everything wrong with OpenSTA's timing of a registered design from its clock: its Warning/Error
    lines; no register clock pin; an output port with no path constrained by the clock (OpenSTA:
    "No paths found."); a path whose endpoint no clock constrains, with no clock-to-Q stage of one of
    `flops`, launched on the edge its flop is not clocked on, or arriving at or before 0."""
    found = list(timing.problems)
    if not timing.registers:
        found.append("OpenSTA finds no register clock pin (no flop with a clock-to-output arc)")
    elif not timing.paths:
        found.append("OpenSTA reported no output port")
    for p in timing.paths:
        where = f"{p.port} {p.edge}"
        if p.arrival is None:
            found.append(f"{where}: no path from a register's clock pin constrained by a clock")
            continue
        if p.required is None or "clocked by" not in p.endpoint:
            found.append(f"{where}: not constrained by a clock (endpoint {p.endpoint or 'not named'})")
        stage = clock_to_q(p, flops)
        if stage is None:
            found.append(f"{where}: no clock-to-Q stage (a clock pin of {', '.join(sorted(flops)) or 'no flop'}, "
                         f"then its output) on the path from {p.startpoint or 'no startpoint'}")
        elif p.launch != flops[stage.cell].edge:
            found.append(f"{where}: {stage.instance} ({stage.cell}) launched on the {p.clock} {p.launch} edge; "
                         f"its ff group is clocked on {flops[stage.cell].clock} {flops[stage.cell].edge}")
        if not p.arrival > 0:
            found.append(f"{where}: arrives at {p.arrival:g} s, not after 0")
    return found


def register_gate(label: str, timing: RegisterTiming, flops: dict[str, Flop],
                  liberty: list[str] = ()) -> bounds.Verdict:
    """OpenSTA's timing of a registered design from its SDC's clock on one library (`label`: library
    and design): 0 problems (register_problems, and `liberty`: edge_group_problems of its models)
    pass; gap id tools/opensta/<label>."""
    found = list(liberty) + register_problems(timing, flops)
    stages = [s for s in (clock_to_q(p, flops) for p in timing.paths) if s]
    return _clean_verdict(f"tools/opensta/{label}", f"OpenSTA times {label} from its clock",
                          found, f"{len(stages)}/{len(timing.paths)} constrained paths with a clock-to-Q stage, "
                          "0 warnings")


@dataclass
class ClockToQRow:
    """One output port and edge of a registered design on our library and on the shipped one (same
    netlist, same SDC): the clock-to-Q stage and the path's arrival, seconds; None where missing."""
    port: str
    edge: str
    instance: str | None
    cell: str | None
    q_edge: str | None
    ours: float | None
    shipped: float | None
    ours_arrival: float | None
    shipped_arrival: float | None

    @property
    def error_pct(self) -> float:
        """ours against shipped, %; NaN when either is missing."""
        if self.ours is None or not self.shipped:
            return math.nan
        return (self.ours / self.shipped - 1) * 100


def clock_to_q_rows(ours: RegisterTiming, shipped: RegisterTiming, flops: dict[str, Flop]) -> list[ClockToQRow]:
    """Our and the shipped clock-to-Q stage and arrival per (port, edge), in our report's order (the
    shipped report's paths that ours lacks follow)."""
    def by_key(t):
        return {(p.port, p.edge): (p, clock_to_q(p, flops)) for p in t.paths}
    a, b = by_key(ours), by_key(shipped)
    rows = []
    for key in list(a) + [k for k in b if k not in a]:
        pa, sa = a.get(key, (None, None))
        pb, sb = b.get(key, (None, None))
        stage = sa or sb
        rows.append(ClockToQRow(key[0], key[1], stage and stage.instance, stage and stage.cell, stage and stage.edge,
                                sa and sa.delay, sb and sb.delay, pa and pa.arrival, pb and pb.arrival))
    return rows


def clock_to_q_verdicts(label: str, rows: list[ClockToQRow], kind: str, lib: str, corner: str, design: str,
                        left=None, margin: float | None = None) -> list[bounds.Verdict]:
    """Our clock-to-Q stages against the shipped library's on the same netlist, one verdict per flop
    cell and Q edge: the worst |error| over its paths against the netlist kind's accuracy bound
    (report.bounds.ACCURACY), a gate of that flop's model (clk-to-q/<design>/<edge>,
    report.bounds.judge_model); a path missing either stage, or a Q edge with no path, is NaN, which
    fails.  Gap id
    tools/opensta/<label>/clk-to-q-<edge>.  No path at all is an error."""
    if not rows:
        raise bounds.GateError(f"{label}: no clock-to-Q path to judge")
    bound = bounds.accuracy_bound(kind)
    verdicts = []
    for cell in sorted({r.cell or "" for r in rows}):
        for edge in ("rise", "fall"):
            mine = [r for r in rows if (r.q_edge or r.edge) == edge and (r.cell or "") == cell]
            if not mine and not cell:   # paths with no clock-to-Q stage (no flop) on this edge: none
                continue
            if not mine:        # a flop of the design whose Q never times this edge: nothing to pass
                worst, detail = math.nan, f"no path with a {edge} Q edge of this flop"
            else:
                errs = [abs(r.error_pct) for r in mine]
                worst = max(errs) if all(math.isfinite(e) for e in errs) else math.nan
                at = max(mine, key=lambda r: abs(r.error_pct) if math.isfinite(r.error_pct) else math.inf)
                detail = (f"worst {at.port} {at.edge}: {fmt_ps(at.ours)} vs shipped {fmt_ps(at.shipped)} "
                          f"({at.error_pct:+.1f}%), {len(mine)} paths")
            model = gaps.model_id(lib, corner, kind, cell or "unknown_flop")
            verdicts.append(bounds.judge_model(model, f"clk-to-q/{design}/{edge}",
                                               f"tools/opensta/{label}/clk-to-q-{edge}",
                                               f"OpenSTA clock-to-Q ({edge}) of {(cell or 'no flop').split('__')[-1]} on "
                                               f"{label} vs shipped", worst, bound, detail=detail, left=left, margin=margin))
    return verdicts


def fmt_ps(t: float | None) -> str:
    """A time in seconds as ps for a report line; "none" when missing."""
    return "none" if t is None else f"{t * 1e12:.1f} ps"
