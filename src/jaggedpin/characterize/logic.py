"""A cell's logic from its own DC operating points: the truth table per output (one ngspice session),
then the arcs it implies, grouped as the shipped library groups them (non_unate, `when`)."""
from __future__ import annotations

from pathlib import Path

from ..model import Cell, Header
from ..model import function as fn
from ..sim import deck
from ..wave.stimulus import flat
from .ports import CellPorts, CharacterizeError


R_PULL = 1e6   # ohms: a pull that a driven output ignores (< 1% of vdd) and a Z output follows


def logic(cp: CellPorts, header: Header, netlist: Path, netlist_kind: str, workdir: Path) -> dict:
    """Truth table per output from DC operating points, each state twice: every output pulled up and
    then down through R_PULL.  A driven output sits at its rail both times; a high-impedance one
    follows the pull (value fn.Z); anything else is an error naming the state."""
    from .runner import Context, session
    vdd = header.vdd
    points = []
    for st in fn.states(cp.inputs):
        for up in (True, False):
            label = (f"{cp.cell} logic " + " ".join(f"{p}={v}" for p, v in st.items())
                     + f" outputs pulled {'up' if up else 'down'}")
            points.append(deck.Point(label, {p: flat(vdd * v) for p, v in st.items()},
                                     {o: 0.0 for o in cp.outputs}, "op",
                                     save=[f"v({deck.node(o, cp.inputs, cp.outputs)})" for o in cp.outputs],
                                     pull={o: vdd if up else 0.0 for o in cp.outputs}))
    ctx = Context(cp, header, netlist, netlist_kind, workdir)
    s = session(ctx, points)
    s.pulls = {o: R_PULL for o in cp.outputs}
    res = deck.run(s, workdir, "logic")
    tables = {o: {} for o in cp.outputs}
    for k, st in enumerate(fn.states(cp.inputs)):
        up, down = res.plots[2 * k], res.plots[2 * k + 1]
        for o in cp.outputs:
            name = f"v({deck.node(o, cp.inputs, cp.outputs)})"
            vu, vd = float(up[name][0]), float(down[name][0])
            key = fn.state_key(st, cp.inputs)
            if vu > 0.9 * vdd and vd < 0.1 * vdd:
                tables[o][key] = fn.Z
            elif min(vu, vd) >= 0.9 * vdd or max(vu, vd) <= 0.1 * vdd:
                tables[o][key] = int(vu > vdd / 2)
            else:
                raise CharacterizeError(f"{points[2 * k].label}: output {o} at {vu:.3f} V pulled up and "
                                        f"{vd:.3f} V pulled down: neither a logic level nor high-impedance")
    return {"tables": tables, "seconds": res.seconds, "peak_rss": res.peak_rss}


def three_state_conditions(cp: CellPorts, tables: dict) -> dict[str, str]:
    """Per output that has Z states, the Liberty `three_state` condition (true when it is Z); a flip-flop
    (no truth table) has none."""
    return {o: fn.minimal_sop(cp.inputs, {k for k, v in tables[o].items() if v == fn.Z})
            for o in cp.outputs if fn.Z in tables.get(o, {}).values()}


def functions(cp: CellPorts, tables: dict, shipped: Cell | None, netlist_kind: str) -> dict[str, str]:
    """Each output's function (minimal sum of products of its truth table), checked logically equal to
    the shipped one where the kit has the cell; a shipped function of a state (IQ) names a sequential cell."""
    out = {o: fn.minimal_sop(cp.inputs, {k for k, v in tables[o].items() if v == 1},
                             {k for k, v in tables[o].items() if v == fn.Z}) for o in cp.outputs}
    if shipped is None:
        return out
    for o in cp.outputs:
        ref = shipped.pins[o].function if o in shipped.pins else None
        enabled = [s for s in fn.states(cp.inputs) if tables[o][fn.state_key(s, cp.inputs)] != fn.Z]
        try:
            same = not ref or all(fn.eval_function(out[o], s) == fn.eval_function(ref, s) for s in enabled)
        except fn.FunctionError as e:
            raise CharacterizeError(f"{cp.cell}: the shipped function of {o} ({ref}) is not a function of the "
                                    f"inputs {cp.inputs}: a sequential cell, which jaggedpin does not "
                                    f"characterise ({e})") from None
        if not same:
            raise CharacterizeError(f"{cp.cell} ({netlist_kind}): measured function {o} = {out[o]} differs "
                                    f"from the shipped {ref}")
    return out


def plan_arcs(cp: CellPorts, tables: dict, shipped: Cell | None) -> list[fn.Arc]:
    """Arcs per output; where the shipped cell groups a pin's two senses as one non_unate arc,
    do the same, otherwise one group per sense (as the shipped xnor2 does)."""
    arcs = []
    for o in cp.outputs:
        nonunate = set()
        if shipped and o in shipped.pins:
            nonunate = {t.related_pin for t in shipped.pins[o].timing if t.timing_sense == "non_unate"}
        for a in fn.arcs_from_table(cp.inputs, o, tables[o], split_senses=True):
            arcs.append(a)
        if nonunate:
            merged = []
            for pin in cp.inputs:
                group = [a for a in arcs if a.pin == o and a.related_pin == pin]
                if pin in nonunate and len(group) > 1:
                    merged.append(fn.Arc(o, pin, "non_unate",
                                         [s for a in group for s in a.side_states],
                                         [s for a in group for s in a.state_senses]))
                else:
                    merged.extend(group)
            arcs = [a for a in arcs if a.pin != o] + merged
    if shipped:
        arcs = [b for a in arcs for b in split_by_when(a, cp.inputs, shipped)]
    return arcs


def split_by_when(arc: fn.Arc, inputs: list[str], shipped: Cell) -> list[fn.Arc]:
    """Where the shipped library gives a related pin state-dependent groups (`when`, as hdll does),
    one group per side state, each with its `when` and the shipped group's timing_sense for that
    state; otherwise the arc as it is (its tables: the worst state)."""
    pin = shipped.pins.get(arc.pin)
    groups = [t for t in (pin.timing if pin else []) if t.related_pin == arc.related_pin]
    if not groups or not all(t.when for t in groups):
        return [arc]
    out = []
    for side, sense in zip(arc.side_states, arc.state_senses):
        when = fn.when_expr(side, inputs)
        match = [t for t in groups if fn.same_function(inputs, t.when, when)]
        if not match:
            raise CharacterizeError(f"{shipped.name}: {arc.related_pin}->{arc.pin} under {when} is sensitised "
                                    f"here but the shipped library has no group with that `when`")
        out.append(fn.Arc(arc.pin, arc.related_pin, match[0].timing_sense, [side], [sense], when=when))
    return out
