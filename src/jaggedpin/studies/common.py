"""Helpers two studies share (causes and corners): least-squares slopes, spreads, and the cells
whose output is pulled up by one same-size PMOS.  Not a study; imports no study."""
from __future__ import annotations

import re

import numpy as np

from .. import kit
from ..netlist import spicefile

LIB = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"


def slope(x, y) -> float:
    """Least-squares slope dy/dx of the points (x, y)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 2:
        raise ValueError("a slope needs at least two points")
    xm, ym = x.mean(), y.mean()
    return float(((x - xm) * (y - ym)).sum() / ((x - xm) ** 2).sum())


def large_load_slopes(index_2, values, n: int = 3) -> list[float]:
    """Per table row (fixed slew), the slope over the last n load columns (same units as given)."""
    idx = np.asarray(index_2, float)[-n:]
    return [slope(idx, np.asarray(row, float)[-n:]) for row in values]


def spread_pct(values) -> float:
    """(max - min) / min of positive values, in percent."""
    v = np.asarray(values, float)
    return float((v.max() - v.min()) / v.min() * 100.0)


def kit_share(ratio_cell: float, ratio_reference: float) -> float:
    """Part of a cell's error (in percent points of the shipped value) that its shipped table
    alone carries: ours/shipped of the cell against ours/shipped of the reference (the median
    of cells with the same pull-up device).  ((r_cell / r_ref) - 1) * 100."""
    return (ratio_cell / ratio_reference - 1.0) * 100.0


def single_pmos_pullup_pins(devices, output: str, supply: str = "VPWR", w_um: float = 1.0,
                            l_um: float = 0.15, model_suffix: str = "pfet_01v8_hvt") -> list[str]:
    """Inputs whose falling edge turns on one PMOS of the given size that alone joins `supply`
    to `output`: every PMOS touching the output must run supply-output (a parallel pull-up, as in
    inv/nand), all of them of that size and model; each gate pin must drive one of them.
    `devices` are objects with drain, gate, source, model and params['w'], params['l'] (um)."""
    pm = [d for d in devices if "pfet" in d.model]
    on_out = [d for d in pm if output in (d.drain, d.source)]
    direct = [d for d in on_out if {d.drain, d.source} == {supply, output}]
    if not direct or len(direct) != len(on_out):
        return []
    if not all(abs(d.params["w"] - w_um) < 1e-6 and abs(d.params["l"] - l_um) < 1e-6
               and d.model.endswith(model_suffix) for d in direct):
        return []
    gates = [d.gate for d in direct]
    return [g for g in gates if gates.count(g) == 1]


def find_same_pmos_cells(lib: str = LIB, corner: str = CORNER) -> list[tuple[str, list[str]]]:
    """Every shipped cell whose output Y is pulled up by single W=1um L=0.15um hvt PMOS devices
    (with the input pins that switch one of them), from the kit's plain netlists."""
    text = kit.spice_library(lib).read_text()
    ship = set(kit.shipped_cell_names(lib, corner))
    out = []
    for name in re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE):
        if name not in ship:
            continue
        sub = spicefile.parse(text, name)
        for o, pin in kit.shipped_cell(name, lib, corner).pins.items():
            if not pin.timing or o not in sub.ports:
                continue
            related = {t.related_pin for t in pin.timing}
            pins = [p for p in single_pmos_pullup_pins(sub.devices, o) if p in related]
            if pins:
                out.append((name, sorted(pins)))
    return out
