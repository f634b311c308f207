"""A stored behaviour from the cell's own transients: which pin clocks it, on which edge, what it stores.

A cell can only store a state where its netlist has feedback (a loop through transistor gates
between channel-connected stages: `feedback`); such a cell is walked in one transient through
every single-input change of every input state (an Euler circuit of the input hypercube, n 2^n
steps from all inputs low), each step held until the outputs settle, and the outputs read at the
end of each step.  The trace is then explained (`infer`) either as combinational (each output a
function of the present inputs: the DC truth table is its logic, characterize.logic) or as one
edge-triggered flip-flop: the outputs change only on the steps where the clock pin makes its
acting edge, to a function of the other inputs (next_state).  Anything else (a latch, a flop with
asynchronous controls) is refused by name.  The structural test alone is not enough: pass-gate
cells (xor3, fah) and the isowell level shifters have loops and are combinational (measured over
the kit's hd and hdll netlists, tests/test_sequential.py).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..model import FF, Cell, Header
from ..model import function as fn
from ..sim import deck
from ..wave.stimulus import edges, flat
from .ports import CellPorts, CharacterizeError

# the sequential families the clock-to-output kind is built for (issue 21); every other cell whose
# shipped Liberty is sequential is refused by name (GAPS.md notbuilt/cell/<lib>/<family>)
BUILT_FAMILIES = ("dfxtp", "dfxbp")
VARIABLES = ("IQ", "IQ_N")
STEP = 4e-9       # s each input state of the walk is held (the outputs must settle within it)
RAMP = 50e-12     # s, 0-100% of each input edge of the walk
LEVEL = 0.1       # an output is at a logic level within this part of vdd of a rail
ATTEMPTS = 2      # a walk whose outputs have not settled runs again with 4x the step


def family(cell: str) -> str:
    """sky130_fd_sc_hd__dfxtp_2 -> dfxtp (the drive strength dropped)."""
    return re.sub(r"_\d+$", "", cell.split("__")[-1])


def refuse_unbuilt(cell: str, shipped: Cell | None) -> None:
    """A cell the kit ships as sequential outside BUILT_FAMILIES is refused by name."""
    if shipped is not None and shipped.sequential and family(cell) not in BUILT_FAMILIES:
        raise CharacterizeError(f"{cell}: a sequential cell of family {family(cell)} (its shipped Liberty has a "
                                f"{shipped.sequential} group); jaggedpin characterises the families "
                                f"{', '.join(BUILT_FAMILIES)} only so far (GAPS.md notbuilt/cell/.../{family(cell)})")


def feedback(devices, supplies) -> bool:
    """Does the netlist hold a loop: a stage (nets joined by transistor channels, supplies apart)
    whose nets gate, through other stages, a transistor of itself?  Static storage needs one."""
    supplies = set(supplies)
    parent: dict[str, str] = {}

    def root(x: str) -> str:
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    mos = [d for d in devices if d.kind == "mos"]
    for d in mos:
        a, b = d.drain, d.source
        for n in (a, b):
            if n not in supplies:
                root(n)
        if a not in supplies and b not in supplies:
            parent[root(a)] = root(b)
    succ: dict[str, set[str]] = {}
    for d in mos:
        if d.gate in supplies:
            continue
        for n in (d.drain, d.source):
            if n not in supplies:
                succ.setdefault(root(d.gate), set()).add(root(n))
    color: dict[str, int] = {}
    for start in list(succ):
        if start in color:
            continue
        color[start] = 1
        stack = [(start, iter(succ.get(start, ())))]
        while stack:
            u, it = stack[-1]
            v = next(it, None)
            if v is None:
                color[u] = 2
                stack.pop()
            elif color.get(v) == 1:
                return True
            elif v not in color:
                color[v] = 1
                stack.append((v, iter(succ.get(v, ()))))
    return False


def euler_walk(inputs: list[str]) -> list[str]:
    """The pin flipped at each step of a closed walk from all inputs low through every (state,
    single-pin change) once: len(inputs) * 2**len(inputs) steps (Hierholzer on the hypercube)."""
    n = len(inputs)
    unused = {s: list(range(n)) for s in range(2 ** n)}
    stack, path = [(0, None)], []
    while stack:
        s, via = stack[-1]
        if unused[s]:
            k = unused[s].pop()
            stack.append((s ^ (1 << (n - 1 - k)), k))
        else:
            stack.pop()
            if via is not None:
                path.append(via)
    return [inputs[k] for k in reversed(path)]


@dataclass
class Step:
    """One step of the walk: the input state after it, the pin that changed and its new level,
    and each output's level at the step's end."""
    state: dict
    pin: str | None
    outputs: dict


@dataclass
class Behaviour:
    """A flip-flop explained: its `ff` group and each output's function of the state variables."""
    ff: FF
    clock: str
    rising: bool
    functions: dict[str, str]
    data: tuple[str, ...] = ()    # the inputs other than the clock

    def next_value(self, output: str, state: dict) -> int:
        """The output's level after an acting clock edge with the other inputs at `state`."""
        return fn.after_edge(self.ff, self.functions[output], state)


def _combinational(steps: list[Step], inputs: list[str]) -> bool:
    seen: dict = {}
    for s in steps:
        key = fn.state_key(s.state, inputs)
        if seen.setdefault(key, s.outputs) != s.outputs:
            return False
    return True


def _edge_fits(steps: list[Step], inputs: list[str], outputs: list[str], clock: str, rising: bool):
    """The next-state tables per output if the outputs change only on `clock`'s edge (rising or
    falling) and then to a function of the other inputs; None if the trace contradicts that."""
    data = [p for p in inputs if p != clock]
    tables = {o: {} for o in outputs}
    prev = None
    for s in steps:
        acts = s.pin == clock and s.state[clock] == (1 if rising else 0)
        if acts:
            key = fn.state_key(s.state, data)
            for o in outputs:
                if tables[o].setdefault(key, s.outputs[o]) != s.outputs[o]:
                    return None
        elif prev is not None and s.outputs != prev:
            return None
        prev = s.outputs
    if any(len(t) != 2 ** len(data) for t in tables.values()):
        return None
    return tables


def infer(cell: str, inputs: list[str], outputs: list[str], steps: list[Step]) -> Behaviour | None:
    """None for a combinational trace, else the one edge-triggered flip-flop that explains it;
    refuses (CharacterizeError) a trace neither explains, or one several clocks explain."""
    if _combinational(steps, inputs):
        return None
    fits = [(c, r, t) for c in inputs for r in (True, False)
            if (t := _edge_fits(steps, inputs, outputs, c, r)) is not None]
    if len(fits) != 1:
        what = "no single pin and edge" if not fits else f"{len(fits)} pins/edges"
        raise CharacterizeError(f"{cell}: its outputs remember a state, but {what} explain(s) when they change "
                                f"(a latch, or a flop with asynchronous controls): not characterised yet")
    clock, rising, tables = fits[0]
    data = [p for p in inputs if p != clock]
    first = tables[outputs[0]]
    if len(set(first.values())) < 2:
        raise CharacterizeError(f"{cell}: {outputs[0]} takes one level after every {clock} edge: nothing is stored")
    next_state = fn.minimal_sop(data, {k for k, v in first.items() if v == 1})
    functions = {}
    for o in outputs:
        if tables[o] == first:
            functions[o] = VARIABLES[0]
        elif all(tables[o][k] == 1 - v for k, v in first.items()):
            functions[o] = VARIABLES[1]
        else:
            raise CharacterizeError(f"{cell}: {o} and {outputs[0]} store different functions: not one ff")
    ff = FF(VARIABLES, clock if rising else f"!{clock}", next_state)
    return Behaviour(ff, clock, rising, functions, tuple(data))


def same_ff(inputs: list[str], b: Behaviour, shipped: Cell) -> str | None:
    """None if the shipped cell's `ff` group and output functions are logically ours (the same clock
    edge and, per output, the same level after an edge from every state), else what differs."""
    ref = shipped.ff
    if ref is None:
        return f"the shipped cell has no ff group (it has {shipped.sequential})"
    if ref.clear or ref.preset:
        return f"the shipped ff has clear {ref.clear!r} / preset {ref.preset!r}, ours neither"
    if not fn.same_function(inputs, b.ff.clocked_on, ref.clocked_on):
        return f"clocked_on {b.ff.clocked_on} against the shipped {ref.clocked_on}"
    for o, func in b.functions.items():
        theirs = shipped.pins[o].function if o in shipped.pins else None
        if theirs is None:
            return f"the shipped cell has no function for {o}"
        for s in fn.states(inputs):
            shipped_level = fn.after_edge(ref, theirs, s)
            if b.next_value(o, s) != shipped_level:
                return f"{o} after an edge at {s}: ours {b.next_value(o, s)}, shipped {shipped_level}"
    return None


def walk_points(cp: CellPorts, header: Header, step: float) -> tuple[deck.Point, list[str]]:
    """The walk as one transient: every input a PWL of its own edges; outputs saved.  Before it, each
    input in turn pulses high for a step (the preamble): a storage loop that the DC operating point
    left balanced between its rails (measured: dfxtp_1 rc's slave latch at 0.98 V with CLK low)
    takes a level, so the walk starts from all inputs low with every output at a rail."""
    vdd = header.vdd
    pre = [p for pin in cp.inputs for p in (pin, pin)]
    flips = euler_walk(cp.inputs)
    per_pin: dict[str, list] = {p: [] for p in cp.inputs}
    level = {p: 0 for p in cp.inputs}
    for k, pin in enumerate(pre + flips):
        level[pin] ^= 1
        per_pin[pin].append((step * (k + 1), RAMP, vdd * level[pin]))
    pwl = {p: edges(0.0, e) if e else flat(0.0) for p, e in per_pin.items()}
    save = [f"v({deck.node(o, cp.inputs, cp.outputs)})" for o in cp.outputs]
    tstop = step * (len(pre) + len(flips) + 1)
    point = deck.Point(f"{cp.cell} behaviour walk: {len(flips)} single-input steps of {step:.3g} s after a "
                       f"preamble of {len(pre)}", pwl, {o: 0.0 for o in cp.outputs}, "tran", tstop, step / 20, save)
    return point, flips


def read_walk(cp: CellPorts, header: Header, plot, flips: list[str], step: float) -> list[Step]:
    """The outputs' levels at the end of every step (and of the preamble); an output off its rails
    there, or still moving over the step's last quarter, is an error naming the step."""
    vdd = header.vdd
    t = plot["time"]
    state = {p: 0 for p in cp.inputs}
    out = []
    first = 2 * len(cp.inputs)     # the preamble's steps (walk_points)
    for k, pin in enumerate([None] + flips):
        if pin is not None:
            state = {**state, pin: 1 - state[pin]}
        t_end = step * (first + k + 1) - RAMP
        levels = {}
        for o in cp.outputs:
            v = plot[f"v({deck.node(o, cp.inputs, cp.outputs)})"]
            v_end, v_late = float(np.interp(t_end, t, v)), float(np.interp(t_end - step / 4, t, v))
            lvl = 1 if v_end > (1 - LEVEL) * vdd else 0 if v_end < LEVEL * vdd else None
            if lvl is None or abs(v_end - v_late) > LEVEL * vdd:
                raise CharacterizeError(f"{cp.cell} behaviour walk step {k} ({pin or 'preamble end'} -> "
                                        f"{state}): output {o} at {v_end:.3f} V, {v_late:.3f} V a quarter "
                                        f"step earlier: not settled at a logic level")
            levels[o] = lvl
        out.append(Step(dict(state), pin, levels))
    return out


def behaviour(cp: CellPorts, header: Header, netlist: Path, netlist_kind: str,
              workdir: Path) -> tuple[Behaviour | None, float, float]:
    """Walk the cell (one ngspice session) and explain it: (None, s, peak) if combinational, else the
    flip-flop; the seconds of ngspice and its largest own peak resident size (bytes, sim.runner)."""
    from .runner import Context, session
    ctx = Context(cp, header, netlist, netlist_kind, workdir)
    step, seconds, peak, error = STEP, 0.0, 0.0, None
    for _ in range(ATTEMPTS):
        point, flips = walk_points(cp, header, step)
        res = deck.run(session(ctx, [point]), workdir, "behaviour")
        seconds, peak = seconds + res.seconds, max(peak, res.peak_rss)
        try:
            steps = read_walk(cp, header, res.plots[0], flips, step)
        except CharacterizeError as e:
            error, step = e, step * 4
            continue
        return infer(cp.cell, cp.inputs, cp.outputs, steps), seconds, peak
    raise error
