"""Reduce an R+C netlist's resistor network: merge the nodes joined by resistors below a threshold.

An extracted cell's R network holds many resistors of a few ohms (contacts in parallel, short
poly and li1 pieces) next to drivers of kilohms; each adds a node to every ngspice step.  Merging
the nodes a resistor below r_min joins (union-find; a port's name survives) removes those
resistors, sums the capacitance onto the merged node and drops a capacitor whose two ends merge.
What it costs in accuracy is measured, not assumed (tests/test_reduce.py; reports/bench.md).
"""
from __future__ import annotations

from pathlib import Path

from .spicefile import Device, Element, Subckt, read
from ..files import write_atomic

# Resistors below this are shorted before simulation (sim sessions of rc netlists).  Measured on
# fa_1 (rc: 246 resistors, 222 nodes; 61 points spread over its grid): 5 ohm leaves 186 and 182,
# delay within 0.03% and transition within 0.07% of the unreduced netlist, 0.85x the ngspice time;
# 10 ohm: 0.13% / 0.28%; 30 ohm: 0.62% / 1.3%.
R_MIN = 5.0


def merge_small_resistors(sub: Subckt, r_min: float) -> tuple[Subckt, dict]:
    """A copy of `sub` with every resistor below r_min ohms shorted; returns it and what changed
    (resistors and nodes before and after, the resistance removed in all)."""
    parent: dict[str, str] = {}
    ports = set(sub.ports)

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            parent[n] = parent.get(parent[n], parent[n])
            n = parent[n]
        return n

    def union(a: str, b: str) -> None:
        ra, rb = find(a), find(b)
        if ra == rb:
            return
        if rb in ports and ra not in ports:   # keep a port's name
            ra, rb = rb, ra
        if ra in ports and rb in ports:
            return                            # never short two ports together
        parent[rb] = ra

    small = [r for r in sub.resistors if r.value < r_min]
    for r in small:
        union(r.a, r.b)
    kept, removed = [], 0.0
    for r in sub.resistors:
        a, b = find(r.a), find(r.b)
        if r.value < r_min and a == b:
            removed += r.value
            continue
        if a == b:
            continue
        kept.append(Element(r.name, a, b, r.value, ""))
    caps = []
    for c in sub.caps:
        a, b = find(c.a), find(c.b)
        if a != b:
            caps.append(Element(c.name, a, b, c.value, ""))
    # a device keeps the text after its nodes (model and parameters) in .line
    devices = [Device(d.name, [find(n) for n in d.nodes], d.model, dict(d.params),
                      " ".join(d.line.split()[1 + len(d.nodes):])) for d in sub.devices]
    out = Subckt(sub.name, list(sub.ports), devices, kept, caps)
    info = {"resistors": (len(sub.resistors), len(kept)), "nodes": (len(sub.nodes()), len(out.nodes())),
            "ohms_removed": removed, "caps": (len(sub.caps), len(caps))}
    return out, info


def text(sub: Subckt, comment: str) -> str:
    """A reduced subckt (merge_small_resistors) as SPICE."""
    lines = [f"* {sub.name}: {comment}", f".subckt {sub.name} {' '.join(sub.ports)}"]
    for d in sub.devices:
        lines.append(" ".join([d.name, *d.nodes, d.line]))
    lines += [f"{r.name} {r.a} {r.b} {r.value:.9g}" for r in sub.resistors]
    lines += [f"{c.name} {c.a} {c.b} {c.value * 1e15:.9g}f" for c in sub.caps]
    lines += [".ends", ""]
    return "\n".join(lines)


def reduced(netlist: Path | str, r_min: float = R_MIN) -> Path:
    """The netlist with resistors below r_min shorted, written beside it once (<stem>.r<r_min>.spice,
    rewritten when the netlist is newer); the path to simulate."""
    netlist = Path(netlist)
    out = netlist.with_name(f"{netlist.stem}.r{r_min:g}.spice")
    if out.is_file() and out.stat().st_mtime >= netlist.stat().st_mtime:
        return out
    sub, info = merge_small_resistors(read(netlist), r_min)
    return write_atomic(out, text(sub, f"{netlist.name} with resistors below {r_min:g} ohm shorted (netlist.reduce): "
                                       f"resistors {info['resistors'][0]} -> {info['resistors'][1]}, "
                                       f"nodes {info['nodes'][0]} -> {info['nodes'][1]}"))
