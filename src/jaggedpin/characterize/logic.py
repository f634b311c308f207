"""A cell's logic from its own DC operating points: the truth table per output (one ngspice session),
then the arcs it implies, grouped as the shipped library groups them (non_unate, `when`)."""
from __future__ import annotations

from pathlib import Path

from ..model import Cell, Header
from ..model import function as fn
from ..sim import deck
from ..wave.stimulus import flat
from .ports import CellPorts, CharacterizeError


def logic(cp: CellPorts, header: Header, netlist: Path, netlist_kind: str, workdir: Path) -> dict:
    """Truth table per output from DC operating points; an output between the rails is an error."""
    from .runner import Context, session
    vdd = header.vdd
    points = []
    for st in fn.states(cp.inputs):
        label = f"{cp.cell} logic " + " ".join(f"{p}={v}" for p, v in st.items())
        points.append(deck.Point(label, {p: flat(vdd * v) for p, v in st.items()},
                                 {o: 0.0 for o in cp.outputs}, "op",
                                 save=[f"v({deck.node(o, cp.inputs, cp.outputs)})" for o in cp.outputs]))
    ctx = Context(cp, header, netlist, netlist_kind, workdir)
    res = deck.run(session(ctx, points), workdir, "logic")
    tables = {o: {} for o in cp.outputs}
    for st, pt, plot in zip(fn.states(cp.inputs), points, res.plots):
        for o in cp.outputs:
            v = float(plot[f"v({deck.node(o, cp.inputs, cp.outputs)})"][0])
            if 0.1 * vdd < v < 0.9 * vdd:
                raise CharacterizeError(f"{pt.label}: output {o} at {v:.3f} V, not a logic level")
            tables[o][fn.state_key(st, cp.inputs)] = int(v > vdd / 2)
    return {"tables": tables, "seconds": res.seconds}


def functions(cp: CellPorts, tables: dict, shipped: Cell | None, netlist_kind: str) -> dict[str, str]:
    """Each output's function (minimal sum of products of its truth table), checked logically equal to
    the shipped one where the kit has the cell; a shipped function of a state (IQ) names a sequential cell."""
    out = {o: fn.minimal_sop(cp.inputs, {k for k, v in tables[o].items() if v}) for o in cp.outputs}
    if shipped is None:
        return out
    for o in cp.outputs:
        ref = shipped.pins[o].function if o in shipped.pins else None
        try:
            same = not ref or fn.same_function(cp.inputs, out[o], ref)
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
