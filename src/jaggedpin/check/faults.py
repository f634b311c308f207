"""Planted faults, each made on a copy: the checks must catch every one on the arc it hits.

Table and group faults edit the typed model (any table kind, any group) read from our file, and are
written back through the one writer; the unit fault edits the header text (a file-level fault);
the netlist fault edits one transistor's l= in a copy.
"""
from __future__ import annotations

import copy
import re
from pathlib import Path
from typing import Callable

from ..errors import JaggedpinError
from ..liberty.read import read_library
from ..liberty.write import write_library
from ..model import Cell, Table, TimingGroup
from ..netlist import spicefile


class FaultError(JaggedpinError):
    """The fault cannot be planted where asked (no such cell, arc or device)."""


def _groups(cell: Cell, related_pin: str, timing_sense: str | None) -> list[TimingGroup]:
    found = [tg for _, tg in cell.timing_groups() if tg.related_pin == related_pin
             and (timing_sense is None or tg.timing_sense == timing_sense)]
    if not found:
        raise FaultError(f"{cell.name}: no timing group for related_pin {related_pin} {timing_sense or ''}")
    return found


def swap_rise_fall(cell: Cell, related_pin: str, timing_sense: str | None = None) -> Cell:
    """Swap cell_rise<->cell_fall and rise_transition<->fall_transition (rise_constraint<->fall_constraint)
    in the first timing group of that related_pin (and sense)."""
    c = copy.deepcopy(cell)
    tg = _groups(c, related_pin, timing_sense)[0]
    swap = {"cell_rise": "cell_fall", "cell_fall": "cell_rise", "rise_transition": "fall_transition",
            "fall_transition": "rise_transition", "rise_constraint": "fall_constraint",
            "fall_constraint": "rise_constraint"}
    tg.tables = {swap.get(k, k): v for k, v in tg.tables.items()}
    return c


def flip_timing_sense(cell: Cell, related_pin: str, timing_sense: str | None = None) -> Cell:
    """positive_unate <-> negative_unate in the first timing group of that related_pin (and sense)."""
    c = copy.deepcopy(cell)
    tg = _groups(c, related_pin, timing_sense)[0]
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}
    if tg.timing_sense not in flip:
        raise FaultError(f"{cell.name} {related_pin}: no unate timing_sense to flip")
    tg.timing_sense = flip[tg.timing_sense]
    return c


def set_timing_type(cell: Cell, related_pin: str, timing_type: str) -> Cell:
    """Every timing group of that related_pin given another timing_type (combinational -> rising_edge;
    rising_edge -> falling_edge)."""
    c = copy.deepcopy(cell)
    for tg in _groups(c, related_pin, None):
        tg.timing_type = timing_type
    return c


def flip_edge(cell: Cell, related_pin: str) -> Cell:
    """rising_edge <-> falling_edge in every edge group of that related_pin (a flip-flop's clock-to-output
    groups claiming the clock's other edge); a related_pin with no edge group is an error."""
    c = copy.deepcopy(cell)
    flip = {"rising_edge": "falling_edge", "falling_edge": "rising_edge"}
    found = [tg for tg in _groups(c, related_pin, None) if tg.timing_type in flip]
    if not found:
        raise FaultError(f"{cell.name} {related_pin}: no rising_edge or falling_edge group to flip")
    for tg in found:
        tg.timing_type = flip[tg.timing_type]
    return c


def scale_table(cell: Cell, related_pin: str, table: str, factor: float, group: str = "timing") -> Cell:
    """One table of the first group (timing or internal_power) of that related_pin, times factor."""
    c = copy.deepcopy(cell)
    if group == "timing":
        found = [tg for tg in _groups(c, related_pin, None) if table in tg.tables]
    else:
        found = [pg for p in c.pins.values() for pg in p.internal_power
                 if pg.related_pin == related_pin and table in pg.tables]
    if not found:
        raise FaultError(f"{cell.name}: no {group} group of {related_pin} with a {table} table")
    tab = found[0].tables[table]
    found[0].tables[table] = Table(tab.kind, list(tab.index_1), list(tab.index_2),
                                   [[v * factor for v in row] for row in tab.values])
    return c


def scale_capacitance(cell: Cell, pin: str, factor: float) -> Cell:
    """One input pin's capacitance (and rise_/fall_capacitance where written) times factor."""
    c = copy.deepcopy(cell)
    p = c.pins.get(pin)
    if p is None or p.direction != "input" or p.capacitance is None:
        raise FaultError(f"{cell.name}: no input pin {pin} with a capacitance")
    for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
        if getattr(p, k, None) is not None:
            setattr(p, k, getattr(p, k) * factor)
    return c


def edit_library(lib: Path, out: Path, cell: str, edit: Callable[[Cell], Cell]) -> Path:
    """A copy of a Liberty file with one cell edited on the model, written by the one writer."""
    header, cells = read_library(lib)
    if cell not in {c.name for c in cells}:
        raise FaultError(f"no cell {cell} in {lib}")
    cells = [edit(c) if c.name == cell else c for c in cells]
    return write_library(cells, header, Path(out), header.library)


def unit_off_by_1000(text: str, attribute: str) -> str:
    """capacitive_load_unit (1, pf) -> (1, ff), or time_unit "1ns" -> "1ps": every value it
    scales is then read 1000 times too small."""
    if attribute == "capacitive_load_unit":
        new, n = re.subn(r"capacitive_load_unit \(1, pf\);", "capacitive_load_unit (1, ff);", text)
    elif attribute == "time_unit":
        new, n = re.subn(r'time_unit : "1ns";', 'time_unit : "1ps";', text)
    else:
        raise FaultError(f"no unit fault for {attribute}")
    if n != 1:
        raise FaultError(f"{attribute} not found in the form this fault edits")
    return new


def double_length(netlist_text: str, device: str) -> str:
    """A copy of a netlist with one transistor's channel length doubled."""
    out, done = [], False
    for line in netlist_text.splitlines():
        tok = line.split()
        if tok and tok[0] == device:
            m = re.search(r"\bl=(\S+)", line)
            if not m:
                raise FaultError(f"device {device} has no l=")
            line = line[:m.start(1)] + f"{2 * spicefile.value(m.group(1)):.6g}" + line[m.end(1):]
            done = True
        out.append(line)
    if not done:
        raise FaultError(f"no device {device} in the netlist")
    return "\n".join(out) + "\n"


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
