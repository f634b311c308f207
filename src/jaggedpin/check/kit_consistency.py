"""The kit's consistency with itself for one device: arcs whose output is pulled up by one
same-size PMOS (found in the kit's plain netlists), and the large-load slopes of their shipped
cell_rise tables, which measure that one device and should agree.  Read from the kit only; nothing
is simulated here.  The findings take the kit's own spread for one device as the margin below which
two of its pins are a tie (report.findings); the causes and corners studies report it."""
from __future__ import annotations

import re
from functools import lru_cache

import numpy as np

from .. import kit
from ..errors import JaggedpinError
from ..netlist import spicefile

LIB = "sky130_fd_sc_hd"


class ConsistencyError(JaggedpinError):
    """The kit's same-device arcs cannot be found or measured."""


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


@lru_cache(maxsize=None)
def _same_pmos(lib: str, corner: str) -> tuple[tuple[str, tuple[str, ...]], ...]:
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
                out.append((name, tuple(sorted(pins))))
    return tuple(out)


def find_same_pmos_cells(lib: str = LIB, corner: str = kit.DEFAULT_CORNER) -> list[tuple[str, list[str]]]:
    """Every shipped cell whose output Y is pulled up by single W=1um L=0.15um hvt PMOS devices
    (with the input pins that switch one of them), from the kit's plain netlists."""
    return [(c, list(p)) for c, p in _same_pmos(lib, corner)]


def shipped_slopes(lib: str, corner: str, slew_index: int = 0) -> dict[str, dict[str, float]]:
    """Per same-PMOS cell, per pin: the shipped cell_rise large-load slope (s/F, last three loads, at
    the slew index given), from the corner's shipped tables."""
    out: dict[str, dict[str, float]] = {}
    for cell, pins in find_same_pmos_cells(lib, corner):
        ship = kit.shipped_cell(cell, lib, corner)
        for pin in pins:
            tab = next(t for t in ship.pins["Y"].timing if t.related_pin == pin).tables["cell_rise"]
            out.setdefault(cell, {})[pin] = large_load_slopes(tab.index_2, tab.values)[slew_index]
    return out


def within_cell_spread_pct(slopes: dict[str, dict[str, float]]) -> tuple[float, dict[str, float]]:
    """The kit's own spread for one device among the pins of one cell: per cell with two or more
    pins pulled up by the same PMOS, (max - min) / min of their slopes (%); and the median over those
    cells.  Two pins of one cell that should be equal differ by this much in the kit's tables."""
    per = {c: spread_pct(list(p.values())) for c, p in slopes.items() if len(p) >= 2}
    if not per:
        raise ConsistencyError("no cell with two or more pins pulled up by the same PMOS: no spread for one device")
    return float(np.median(list(per.values()))), per


def kit_margin_pct(lib: str, corner: str) -> tuple[float, str]:
    """The kit's spread for one device at a corner (within_cell_spread_pct of its shipped tables), and
    where it was read.  Only hd ships the plain netlists that name the devices; another library of the
    kit takes hd's figure at the same corner, and the source says so."""
    src_lib = lib
    try:
        kit.spice_library(lib)
    except kit.KitError:
        src_lib = LIB
    med, per = within_cell_spread_pct(shipped_slopes(src_lib, corner))
    cells = ", ".join(f"{c.split('__')[-1]} {v:.1f}%" for c, v in sorted(per.items(), key=lambda kv: kv[1]))
    where = (f"{src_lib} {corner}: median over {len(per)} cells of (max - min) / min of the shipped cell_rise "
             f"large-load slope of pins pulled up by one W=1 um hvt PMOS ({cells})")
    if src_lib != lib:
        where += f"; {lib} ships no plain netlists naming its devices, so {src_lib}'s figure stands for it"
    return med, where
