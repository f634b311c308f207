"""A small reader of one SPICE .subckt: ports, X devices, R and C elements.

Enough for the netlists this package handles (the kit's plain netlist and
Magic's ext2spice output); not a general SPICE parser.  Node names are kept as
written; `net_of` maps a node back to its net so the plain, C-only and R+C
netlists of a cell can be compared net by net.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import JaggedpinError

# The sky130 models declare `.option scale=1.0u`: geometric instance parameters
# (w, l, pd, ps in um; ad, as in um^2) are scaled by it.
SCALE = 1e-6

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class NetlistError(JaggedpinError):
    """A netlist cannot be found, made or read."""


def value(text: str) -> float:
    """SPICE number with optional scale suffix: '0.00847f' -> 8.47e-18, '1e+06u' -> 1.0."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     text.strip().lower())
    if not m:
        raise NetlistError(f"cannot read SPICE value {text!r}")
    return float(m.group(1)) * (_SUFFIX[m.group(2)] if m.group(2) else 1.0)


_DIODE_GEOM = re.compile(r"\b(area|perim|pj)=([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)", re.IGNORECASE)


def diode_units(text: str) -> str:
    """Diode instances with area and perimeter in um^2 and um, as w and l are.

    The kit (and Magic, which copies it) writes them in the units of w=650000u without the u:
    area=4.347e+11 for 0.4347 um^2, perim=2.64e+06 for 2.64 um.  Read with the models'
    `.option scale=1.0u` that is 0.43 m^2: ngspice then drew 0.83 mA through diode_2's
    reverse-biased junction at 1.8 V and gave its pin 270 fF; in um^2 and um, 0.96 fF (measured
    here; the shipped table says 0.88 fF).  Values that carry a unit suffix are left alone."""
    out = []
    for line in text.splitlines():
        tok = line.split()
        pos = [t for t in tok[1:] if "=" not in t]
        if tok and tok[0][:1].lower() == "x" and pos and "diode" in pos[-1].lower():
            line = _DIODE_GEOM.sub(lambda m: f"{m.group(1)}={float(m.group(2)) * (1e-12 if m.group(1).lower() == 'area' else 1e-6):.9g}",
                                   line)
        out.append(line)
    return "\n".join(out) + ("\n" if text.endswith("\n") else "")


def net_of(node: str) -> str:
    """The net a node belongs to: 'Y.t4' -> 'Y', 'a_109_47.n2' -> 'a_109_47', 'a_109_47#' -> 'a_109_47'.

    extresist names the nodes of a net's resistor network <net>.tN / <net>.nN
    and drops Magic's trailing '#' of generated names; the plain and C-only
    netlists keep the '#'.  Stripping both gives one name per net in every kind.
    """
    return re.sub(r"\.[tn]\d+$", "", node).rstrip("#")


@dataclass
class Device:
    """An X instance: terminals as written, model, numeric parameters (unscaled)."""
    name: str
    nodes: list[str]
    model: str
    params: dict[str, float]
    line: str = ""

    @property
    def w(self) -> float:
        """Width in metres (after the models' scale)."""
        return self.params["w"] * SCALE

    @property
    def l(self) -> float:
        return self.params["l"] * SCALE

    @property
    def nets(self) -> list[str]:
        return [net_of(n) for n in self.nodes]

    @property
    def kind(self) -> str:
        """What the instance is, from its model: mos, res (a resistor), diode, cell (a standard cell
        instantiated inside another: a hierarchical netlist) or other."""
        m = self.model.lower()
        if "fet" in m and len(self.nodes) == 4:
            return "mos"
        if "__res" in m or m.startswith("res"):
            return "res"
        if "diode" in m:
            return "diode"
        if "_fd_sc_" in m:
            return "cell"
        return "other"

    def _term(self, i: int) -> str:
        if len(self.nodes) != 4:
            raise NetlistError(f"{self.name} ({self.model}) is not a 4-terminal MOSFET")
        return self.nets[i]

    drain = property(lambda s: s._term(0))
    gate = property(lambda s: s._term(1))
    source = property(lambda s: s._term(2))
    bulk = property(lambda s: s._term(3))


@dataclass
class Element:
    """An R or C: two nodes and a value in ohms or farads."""
    name: str
    a: str
    b: str
    value: float
    line: str = ""


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    resistors: list[Element] = field(default_factory=list)
    caps: list[Element] = field(default_factory=list)

    def nodes(self) -> set[str]:
        out = set(self.ports)
        for d in self.devices:
            out.update(d.nodes)
        for e in self.resistors + self.caps:
            out.update((e.a, e.b))
        return out


def _lines(text: str) -> list[str]:
    """Logical lines: comments dropped, '+' continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def parse(text: str, name: str | None = None) -> Subckt:
    """The named (else the first) .subckt of a SPICE text."""
    sub = None
    for line in _lines(text):
        tok = line.split()
        key = tok[0].lower()
        if sub is None:
            if key == ".subckt" and (name is None or tok[1] == name):
                sub = Subckt(tok[1], [t for t in tok[2:] if "=" not in t])
            continue
        if key == ".ends":
            return sub
        kind = key[0]
        if kind in "rc" and len(tok) > 3 and not re.match(r"[-+.\d]", tok[3]):
            kind = "x"  # R/C with a model name (e.g. a metal resistor): a device
        if kind == "x":
            pos = [t for t in tok[1:] if "=" not in t]
            params = {}
            for t in tok[1:]:
                if "=" in t:
                    k, v = t.split("=", 1)
                    try:
                        params[k.lower()] = value(v)
                    except NetlistError:
                        pass  # non-numeric parameter: not needed here
            sub.devices.append(Device(tok[0], pos[:-1], pos[-1], params, line))
        elif kind in "rc":
            el = Element(tok[0], tok[1], tok[2], value(tok[3]), line)
            (sub.resistors if kind == "r" else sub.caps).append(el)
    raise NetlistError(f"no complete .subckt {name or ''} in netlist".replace("  ", " "))


def read(path: Path | str) -> Subckt:
    p = Path(path)
    if not p.is_file():
        raise NetlistError(f"no netlist {p}")
    return parse(p.read_text())


def net_capacitance(path: Path | str) -> dict[str, float]:
    """Total capacitance per net in farads: every C counts for the nets at both ends.

    Nodes are grouped back to nets with `net_of`, so the R+C netlist's many
    nodes of a net add up to one figure comparable with the C-only netlist.
    """
    total: dict[str, float] = {}
    for c in read(path).caps:
        na, nb = net_of(c.a), net_of(c.b)
        for n in {na, nb}:
            total[n] = total.get(n, 0.0) + c.value
    return total


def devices(path: Path | str) -> list[Device]:
    """The X devices of a netlist (use .w/.l for metres, .gate etc. for nets)."""
    return read(path).devices


def circuit_signature(sub: Subckt, rounds: int | None = None) -> dict:
    """Device multiset of a subckt, with internal net names left out: each MOSFET is described by
    model, w, l and the colours of its gate, drain/source (unordered) and bulk nets, where a port
    keeps its name and an internal net is coloured by what it connects to (Weisfeiler-Lehman
    refinement).  Two netlists of the same circuit (the CDL's `sndA` vs Magic's `a_27_47#`) give
    equal signatures; a device moved to another net, resized or retyped does not."""
    from collections import Counter
    import hashlib
    devs = [d for d in sub.devices if len(d.nodes) == 4]
    ports = set(sub.ports)
    nets = {n for d in devs for n in d.nets} | ports
    col = {n: ("port:" + n) if n in ports else "net" for n in nets}
    base = [f"{d.model}:{round(d.w * 1e9)}:{round(d.l * 1e9)}" for d in devs]
    h = lambda s: hashlib.sha1(s.encode()).hexdigest()[:12]

    def dev_sigs():
        return [h(f"{b}|g={col[d.gate]}|sd={sorted((col[d.drain], col[d.source]))}|b={col[d.bulk]}")
                for b, d in zip(base, devs)]
    for _ in range(rounds if rounds is not None else len(nets) + 1):
        sig = dev_sigs()
        inc = {n: [] for n in nets}
        for s, d in zip(sig, devs):
            inc[d.gate].append(s + ":g")
            inc[d.drain].append(s + ":sd")
            inc[d.source].append(s + ":sd")
            inc[d.bulk].append(s + ":b")
        new = {n: col[n] if n in ports else h("net|" + "|".join(sorted(inc[n]))) for n in nets}
        if len(set(new.values())) == len(set(col.values())) and _ > 0:
            col = new
            break
        col = new
    return {"ports": list(sub.ports), "devices": Counter(dev_sigs()), "count": len(devs),
            "nets": len(nets - ports)}
