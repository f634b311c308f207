"""Our Liberty files through the tools that read them: OpenSTA and Yosys.

Both tools exit 0 after warnings, so a check reads their output: any Warning or Error line
is a failure, and OpenSTA must report a path through every cell.  One gate per tool (sta_gate,
yosys_gate) judges a run; `jaggedpin check`, the release tests and their positive controls call it.
"""
from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from ..errors import JaggedpinError
from ..model import Cell
from ..report import bounds

ROOT = Path(__file__).resolve().parents[3]
TCL = ROOT / "tcl"
_PROBLEM = re.compile(r"^.*\b(warning|error)\b.*$", re.IGNORECASE | re.MULTILINE)
# ABC prints this for every purely combinational network it maps (its retiming step has nothing
# to do): it says nothing about the library, so it is the one warning not counted.
_BENIGN = ("ABC: Warning: The network is combinational",)
# how sta_check names a cell with timing that got no path (sta_problems counts the unnamed ones)
NO_PATH = "no path reported through"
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
    proc = subprocess.run(["sta", "-no_init", "-exit", str(path.resolve())], capture_output=True, text=True,
                          cwd=workdir, timeout=600)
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
    """Map a design with abc onto the library, leaving out the cells in dont_use; report the cells
    `stat` counts."""
    workdir.mkdir(parents=True, exist_ok=True)
    netlist = workdir / f"{top}.mapped.v"
    script = (f"source {TCL / 'yosys.tcl'}\n"
              f"jaggedpin::map_design -design {{{Path(design).resolve()}}} -top {top} "
              f"-liberty {{{Path(liberty).resolve()}}} -dont_use {tcl_list(dont_use)} "
              f"-netlist {{{netlist.resolve()}}}\n")
    ys = workdir / f"{top}.tcl"
    ys.write_text(script)
    proc = subprocess.run(["yosys", "-q", "-l", str((workdir / f"{top}.log").resolve()), "-c", str(ys.resolve())],
                          capture_output=True, text=True, cwd=workdir, timeout=600,
                          env={**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"})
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


def yosys_problems(result: YosysResult, ours: set[str]) -> list[str]:
    """Everything wrong with a Yosys mapping onto our library (cell names `ours`): its Warning/Error
    lines, each mapped cell that is not ours, and a mapping that `stat` counts no cell of."""
    found = list(result.problems)
    found += [f"not one of our cells: {c}" for c in sorted(result.cells) if c not in ours]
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


def yosys_gate(label: str, result: YosysResult, ours: set[str]) -> bounds.Verdict:
    """A Yosys abc mapping onto our library (`label`: library and design; `ours`: its cell names):
    0 problems (yosys_problems) pass; gap id tools/yosys/<label>."""
    return _clean_verdict(f"tools/yosys/{label}", f"Yosys abc maps {label} onto our cells",
                          yosys_problems(result, ours),
                          f"{sum(result.cells.values())} cells, all ours, 0 warnings")
