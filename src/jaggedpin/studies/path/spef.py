"""A routed wire as a distributed RC line, written as SPEF (IEEE 1481) for OpenSTA, and as SPICE
elements for ngspice, with its Elmore delay.

R and C per length come from the kit's technology LEF (libs.ref/<lib>/techlef/<lib>__nom.tlef,
read where it lies): RESISTANCE RPERSQ (ohm/square), CAPACITANCE CPERSQDIST (pF/um^2, area to
substrate), EDGECAPACITANCE (pF/um, per edge) and the minimum WIDTH of the layer.  The Magic tech
file's nominal extract style carries the same figures for met1 (resist 125 mohm/sq, areacap
25.78 aF/um^2, perimeter 40.57 aF/um), which `magic_rc` reads as a cross-check.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ... import kit
from ...errors import JaggedpinError
from ...model import Header


class SpefError(JaggedpinError):
    """A layer is missing from the tech files, or a net cannot be written."""


@dataclass(frozen=True)
class LayerRC:
    layer: str
    width: float           # m (the layer's minimum width)
    r_sheet: float         # ohm / square
    c_area: float          # F / m^2
    c_edge: float          # F / m, per edge
    source: str

    @property
    def r_per_m(self) -> float:
        return self.r_sheet / self.width

    @property
    def c_per_m(self) -> float:
        """Area cap of the strip plus both edges' fringe."""
        return self.c_area * self.width + 2 * self.c_edge


def techlef(lib: str = kit.DEFAULT_LIB, corner: str = "nom") -> Path:
    p = kit.lib_ref(lib) / "techlef" / f"{lib}__{corner}.tlef"
    if not p.is_file():
        raise SpefError(f"no technology LEF {p}")
    return p


def layer_rc(layer: str = "met1", lib: str = kit.DEFAULT_LIB) -> LayerRC:
    """R and C of a routing layer at its minimum width from the nominal technology LEF (LEF units:
    um, pF, ohm)."""
    path = techlef(lib)
    text = path.read_text()
    m = re.search(rf"^LAYER {re.escape(layer)}\s*$(.*?)^END {re.escape(layer)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not m:
        raise SpefError(f"{path}: no LAYER {layer}")
    body = m.group(1)

    def get(pattern: str, what: str) -> float:
        mm = re.search(pattern, body, re.MULTILINE)
        if not mm:
            raise SpefError(f"{path}: LAYER {layer} has no {what}")
        return float(mm.group(1))
    width = get(r"^\s*WIDTH\s+([\d.eE+-]+)\s*;", "WIDTH")
    r = get(r"^\s*RESISTANCE\s+RPERSQ\s+([\d.eE+-]+)\s*;", "RESISTANCE RPERSQ")
    ca = get(r"^\s*CAPACITANCE\s+CPERSQDIST\s+([\d.eE+-]+)\s*;", "CAPACITANCE CPERSQDIST")
    ce = get(r"^\s*EDGECAPACITANCE\s+([\d.eE+-]+)\s*;", "EDGECAPACITANCE")
    return LayerRC(layer, width * 1e-6, r, ca * 1e-12 / 1e-12, ce * 1e-12 / 1e-6, str(path))


def magic_rc(layer: str = "met1") -> dict:
    """The same layer's figures from the Magic tech file's first (nominal) extract style:
    resist (mohm/sq), defaultareacap (aF/um^2), defaultperimeter (aF/um).  A cross-check only."""
    path = kit.pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    text = path.read_text()
    ext = text[text.index("\nextract"):]
    mtype = {"met1": "allm1", "met2": "allm2", "met3": "allm3", "met4": "allm4", "met5": "allm5"}[layer]
    plane = {"met1": "metal1", "met2": "metal2", "met3": "metal3", "met4": "metal4", "met5": "metal5"}[layer]

    def first(pattern):
        mm = re.search(pattern, ext, re.MULTILINE)
        if not mm:
            raise SpefError(f"{path}: no {pattern}")
        return float(mm.group(1))
    return {"r_sheet": first(rf"^\s*resist\s+\({mtype}\)/{plane}\s+([\d.]+)") / 1000,
            "c_area": first(rf"^\s*defaultareacap\s+{mtype}\s+{plane}\s+([\d.]+)\s*$") * 1e-18 / 1e-12,
            "c_edge": first(rf"^\s*defaultperimeter\s+{mtype}\s+{plane}\s+([\d.]+)\s*$") * 1e-18 / 1e-6,
            "source": str(path)}


@dataclass
class RCLine:
    """A wire of `length` split in `n` equal pi segments: R/n in series, C/(2n) at each end of each
    segment (so interior nodes carry C/n).  Node 0 is the driver pin, node n the receiver pin."""
    rc: LayerRC
    length: float          # m
    n: int

    @property
    def r_total(self) -> float:
        return self.rc.r_per_m * self.length

    @property
    def c_total(self) -> float:
        return self.rc.c_per_m * self.length

    def node_caps(self) -> list[float]:
        c = self.c_total / self.n
        return [c / 2] + [c] * (self.n - 1) + [c / 2]

    def elmore(self, c_receiver: float) -> float:
        """Elmore delay driver pin -> receiver pin: sum over segments of R_seg * the capacitance
        downstream of it (the receiver's pin capacitance included)."""
        caps = self.node_caps()
        caps[-1] += c_receiver
        r = self.r_total / self.n
        return sum(r * sum(caps[k:]) for k in range(1, self.n + 1))

    def spice(self, a: str, b: str, prefix: str) -> list[str]:
        """R and C elements from node a (driver side) to node b (receiver side)."""
        names = [a] + [f"{prefix}_{k}" for k in range(1, self.n)] + [b]
        r = self.r_total / self.n
        lines = [f"* {self.rc.layer} wire {self.length * 1e6:g} um in {self.n} pi segments: "
                 f"R {self.r_total:.6g} ohm, C {self.c_total:.6g} F"]
        lines += [f"r{prefix}_{k} {names[k - 1]} {names[k]} {r:.9g}" for k in range(1, self.n + 1)]
        lines += [f"c{prefix}_{k} {names[k]} 0 {c:.9g}" for k, c in enumerate(self.node_caps())]
        return lines


@dataclass
class Net:
    name: str
    driver: str                          # instance:pin
    driver_cell: str
    loads: list[tuple[str, str]]         # (instance:pin, cell); one load: the line's far end
    line: RCLine


def write_spef(path: Path, design: str, nets: list[Net], header: Header, divider: str = "/") -> Path:
    """SPEF with *T_UNIT / *C_UNIT in the library's own units, R in ohm; PIN_CAP NONE (the
    receivers' pin capacitances come from the Liberty)."""
    tu = header.time_unit_text          # e.g. "1ns"
    m = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", tu)
    t_val, t_unit = m.group(1), m.group(2).upper()
    c_val, c_unit = header.capacitive_load_unit_text
    cu = header.capacitive_load_unit
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"',
             '*DATE "none"',     # no run date: a rerun writes the same bytes (the header requires the field)
             '*VENDOR "jaggedpin"', '*PROGRAM "jaggedpin.spef"', '*VERSION "1"',
             '*DESIGN_FLOW "PIN_CAP NONE"', f"*DIVIDER {divider}", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             f"*T_UNIT {t_val} {t_unit}", f"*C_UNIT {c_val:g} {c_unit.upper()}", "*R_UNIT 1 OHM",
             "*L_UNIT 1 HENRY", ""]
    for net in nets:
        if len(net.loads) != 1:
            raise SpefError(f"{net.name}: an RC line has one receiver, got {len(net.loads)}")
        ln = net.line
        nodes = [net.driver] + [f"{net.name}:{k}" for k in range(1, ln.n)] + [net.loads[0][0]]
        lines += [f"*D_NET {net.name} {ln.c_total / cu:.9g}", "", "*CONN",
                  f"*I {net.driver} O *D {net.driver_cell}"]
        lines += [f"*I {p} I *D {c}" for p, c in net.loads]
        lines += ["", "*CAP"]
        lines += [f"{k + 1} {nodes[k]} {c / cu:.9g}" for k, c in enumerate(ln.node_caps())]
        lines += ["", "*RES"]
        lines += [f"{k} {nodes[k - 1]} {nodes[k]} {ln.r_total / ln.n:.9g}" for k in range(1, ln.n + 1)]
        lines += ["*END", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path
