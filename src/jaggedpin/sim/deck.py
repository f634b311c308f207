"""Fill the deck template for one cell (templates/cell.sp): supplies, PWL inputs, loads, points.

A point is one analysis (op or tran) preceded by the `alter`s that set its inputs and loads;
every point writes one plot to the session's raw file, so plot k belongs to point k.  A tran may
carry stop conditions (ngspice's `stop when`, ANDed): it halts at the first accepted time point where
all hold, its plot written up to that point, and the breakpoint is deleted before the next point.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from . import runner
from .runner import MARKER, MARKER_NODE

TEMPLATES = Path(__file__).parent / "templates"


@dataclass
class Point:
    """One analysis of a session and what it is for (the label names cell, arc and point)."""
    label: str
    pwl: dict[str, list[tuple[float, float]]]   # input pin -> [(t, v), ...]
    loads: dict[str, float]                      # output pin -> farads
    analysis: str                                # "op" or "tran"
    tstop: float = 0.0
    tmax: float = 0.0                            # maximum time step
    save: list[str] = field(default_factory=list)  # vectors to write, e.g. v(in_a), i(va)
    pull: dict[str, float] = field(default_factory=dict)  # output pin -> volts of its pull source (Session.pulls)
    pull_r: dict[str, float] = field(default_factory=dict)  # output pin -> ohms of its pull resistor, this point
    # (vector, "gt" or "lt", value), ANDed: the tran halts at the first accepted time point where all
    # hold (ngspice `stop when`); empty: it runs to tstop
    stop: list[tuple[str, str, float]] = field(default_factory=list)


# gear: no trapezoidal ringing on the stiff nodes of extracted R networks; trtol=0.03 (ngspice's
# default 7): the truncation-error control sets a fine step where waveforms move and a coarse one
# where they are flat (arcs/combinational.py says what it was measured against); klu: ngspice's KLU
# solver, the same waveforms as its sparse solver here in 0.8x the time on an extracted fa_1;
# noinit: no printout of every node's initial transient solution (52 MB of log for fa_1's sweep).
OPTIONS = "method=gear reltol=1e-4 trtol=0.03 klu noinit"


@dataclass
class Session:
    """Everything one ngspice run of one cell needs."""
    cell: str
    library: str
    corner: str
    netlist_kind: str
    netlist_file: Path
    model_lib: Path               # a model file made by models.subset_library for this section
    section: str
    temperature: float
    ports: list[str]              # in subckt order
    supplies: dict[str, float]    # pg pin -> volts
    inputs: list[str]
    outputs: list[str]
    points: list[Point]
    options: str = OPTIONS
    pulls: dict[str, float] = field(default_factory=dict)   # output pin -> ohms of a resistor to a pull source
    sense: list[str] = field(default_factory=list)          # outputs whose current is sensed (vsense_<pin>)


def node(pin: str, inputs, outputs) -> str:
    """SPICE node name of a cell port in the deck."""
    if pin in inputs:
        return f"in_{pin.lower()}"
    if pin in outputs:
        return f"out_{pin.lower()}"
    return pin.lower()


def source(pin: str) -> str:
    return f"v{pin.lower()}"


def load(pin: str) -> str:
    return f"cl_{pin.lower()}"


def pull_source(pin: str) -> str:
    return f"vpull_{pin.lower()}"


def sense_source(pin: str) -> str:
    """A 0 V source between the cell's output pin and its node: i() is the current the cell drives."""
    return f"vsense_{pin.lower()}"


def num(x: float) -> str:
    """A number as every deck writes it."""
    return f"{x:.9g}"


def pwl(points) -> str:
    """PWL points as `t v t v ...`."""
    return " ".join(f"{num(t)} {num(v)}" for t, v in points)


STOP_OPS = {"gt": lambda a, b: a > b, "lt": lambda a, b: a < b}


def stop_command(pt: Point) -> str:
    """ngspice's `stop when a when b ...` of a point: several `when`s of one command are ANDed.  ngspice
    makes a `when time` value a breakpoint too: at an input ramp's end the time point then lands an ulp
    from the full run's (measured, tests/test_timestep.py: measured values within 1e-11 relative)."""
    for vec, op, _ in pt.stop:
        if op not in STOP_OPS or (vec != "time" and vec not in pt.save):
            raise ValueError(f"{pt.label}: stop condition {vec} {op}: the operator must be one of {sorted(STOP_OPS)} "
                             f"and the vector time or one the point saves")
    return "stop " + " ".join(f"when {vec} {op} {num(value)}" for vec, op, value in pt.stop)


def check_ends(points: list[Point], plots, what: str, log) -> None:
    """Each tran's plot ends at its tstop, or, for a point with stop conditions, at a time point where
    they all hold: a breakpoint carried to another point, or a plot cut short, is an error naming it."""
    for k, (pt, plot) in enumerate(zip(points, plots)):
        if pt.analysis != "tran":
            continue
        last = {name: float(plot[name][-1]) for name in ["time"] + [v for v, _, _ in pt.stop if v != "time"]}
        # ngspice lands on tstop as the deck writes it (its last breakpoint), which its parser may put
        # an ulp away: 1e-9 relative, far below any step
        if last["time"] >= float(num(pt.tstop)) * (1 - 1e-9):
            continue
        # a time condition's point may land an ulp before its value (stop_command): within 1e-9 it holds
        held = pt.stop and all(STOP_OPS[op](last[vec], value) or
                               (vec == "time" and last[vec] >= float(num(value)) * (1 - 1e-9))
                               for vec, op, value in pt.stop)
        if not held:
            raise runner.SimulationError(
                f"{what}: point {k}: {pt.label}: its plot ends at {last['time']:.6g} s, before its stop time "
                f"{pt.tstop:.6g} s, where its stop conditions {pt.stop or 'none'} do not all hold ({last}; log {log})")


def render(s: Session) -> str:
    """The deck text for a session."""
    ins, outs = s.inputs, s.outputs
    supplies = "\n".join(f"{source(p)} {p.lower()} 0 {num(v)}" for p, v in s.supplies.items())
    first = s.points[0]
    inputs = "\n".join(f"{source(p)} {node(p, ins, outs)} 0 PWL({pwl(first.pwl[p])})" for p in ins)
    loads = "\n".join(f"{load(p)} {node(p, ins, outs)} 0 {num(first.loads.get(p, 0.0))}" for p in outs)
    for p, r in s.pulls.items():
        loads += (f"\nrpull_{p.lower()} {node(p, ins, outs)} pull_{p.lower()} {num(r)}"
                  f"\n{pull_source(p)} pull_{p.lower()} 0 {num(first.pull.get(p, 0.0))}")
    for p in s.sense:
        loads += f"\n{sense_source(p)} dut_{p.lower()} {node(p, ins, outs)} 0"
    dut = {p: f"dut_{p.lower()}" for p in s.sense}
    cmds: list[str] = []
    for k, pt in enumerate(s.points):
        cmds.append(f"* {pt.label}")
        cmds.append(f"alter {MARKER} = {k}")
        for p in ins:
            cmds.append(f"alter @{source(p)}[pwl] = [ {pwl(pt.pwl[p])} ]")
        for p in outs:
            cmds.append(f"alter {load(p)} = {num(pt.loads.get(p, 0.0))}")
        for p in s.pulls:
            cmds.append(f"alter {pull_source(p)} = {num(pt.pull.get(p, 0.0))}")
            cmds.append(f"alter rpull_{p.lower()} = {num(pt.pull_r.get(p, s.pulls[p]))}")
        if pt.analysis == "op":
            cmds.append("op")
        elif pt.analysis == "tran":
            if pt.stop:
                cmds.append(stop_command(pt))
            cmds.append(f"tran {num(pt.tmax)} {num(pt.tstop)} 0 {num(pt.tmax)}")
        else:
            raise ValueError(f"{pt.label}: unknown analysis {pt.analysis!r}")
        cmds.append(f"write {{raw}} v({MARKER_NODE}) {' '.join(pt.save)}")
        if pt.stop:
            cmds.append("delete all")   # the breakpoint would halt every later tran too
        cmds.append("destroy all")   # written: free the plot, or memory grows with every point
    saved = list(dict.fromkeys([f"v({MARKER_NODE})"] + [v for pt in s.points for v in pt.save]))
    text = Template((TEMPLATES / "cell.sp").read_text()).substitute(
        save="save " + " ".join(saved),
        cell=s.cell, library=s.library, corner=s.corner, netlist_kind=s.netlist_kind,
        model_lib=s.model_lib, section=s.section, netlist_file=s.netlist_file,
        temperature=num(s.temperature), options=s.options, supplies=supplies, inputs=inputs,
        ports=" ".join(dut.get(p, node(p, ins, outs)) for p in s.ports), loads=loads,
        commands="\n".join(cmds), marker=MARKER, marker_node=MARKER_NODE)
    return text


def run(s: Session, workdir: Path, name: str = "session", progress=None) -> runner.Result:
    """Render the session's deck and run it (sim.runner); plot k belongs to point k."""
    what = f"{s.cell} ({s.netlist_kind}, {s.corner})"
    res = runner.run(render(s), workdir, name, [p.label for p in s.points], what, progress)
    check_ends(s.points, res.plots, what, res.log)
    return res
