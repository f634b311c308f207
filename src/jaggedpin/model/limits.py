"""Pin limits from a cell's own tables: the rule read off the kit's shipped Liberty (check.limits fits
it over every cell of hd and hdll at three corners; README, "Pin limits").

- an output's max_capacitance: the load at which its transition, driven at the last input slew of each
  of its rise_transition and fall_transition tables (every input's max_transition), first reaches the
  library's default_max_transition on any of them, less the pin's own capacitance where it has one;
  where none reaches it up to the tables' last load, that last load.  Never beyond the tables: a limit
  the tables do not reach is their last load, and its basis says so.  (The kit searched on its first
  arc only; here every arc counts, so no arc of ours passes default_max_transition within the limit.)
- an output's max_transition: the worst transition at that load, over every table and input slew;
- an input's max_transition: the largest input slew of the tables it is an index of (related_pin of a
  delay or constraint table, the constrained pin of a constraint table); default_max_transition where
  it is of none.
Every number is read off the cell's tables by lookup.interpolate (bilinear, as OpenSTA reads them).
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..errors import JaggedpinError
from .cell import Cell, Pin, Table
from .lookup import axis_values, interpolate

TRANSITIONS = ("rise_transition", "fall_transition")
ATTRIBUTES = ("max_capacitance", "max_transition")
# how a limit was found
REACHED = "reached"        # the worst transition reaches default_max_transition inside the tables
LAST_LOAD = "last load"    # it does not, up to the tables' last load: the limit is that load
SLEW_END = "slew end"      # an input: the largest input slew of its tables
DEFAULT = "default"        # an input of no table: default_max_transition


class LimitError(JaggedpinError):
    """A limit cannot be read off a cell's tables (no default_max_transition, tables on no common load
    range, a limit below the tables' first load); the message names the cell and pin."""


@dataclass(frozen=True)
class Limit:
    """One pin limit the rule gives (SI: F or s), with how it was found (REACHED, LAST_LOAD, SLEW_END,
    DEFAULT) and, for an output, the load on the tables' index where it was read."""
    cell: str
    pin: str
    attribute: str
    value: float
    basis: str
    load: float | None = None


def transition_tables(pin: Pin) -> list[Table]:
    """Every two-variable rise_transition and fall_transition table of a pin's timing groups (a
    three_state_disable group's scalar zeros are none)."""
    return [t for tg in pin.timing for name, t in tg.tables.items() if name in TRANSITIONS and t.kind == "delay"]


def load_range(tables: list[Table], what: str) -> tuple[float, float]:
    """The loads every table covers: the largest first index_2 value to the smallest last one."""
    if not tables:
        raise LimitError(f"{what}: no transition table")
    lo = max(axis_values(t.index_2, f"{what} index_2")[0] for t in tables)
    hi = min(t.index_2[-1] for t in tables)
    if lo >= hi:
        raise LimitError(f"{what}: the transition tables share no load range ({lo:.4g} F to {hi:.4g} F)")
    return lo, hi


Slews = Callable[[Table], list[float]]


def last_slew(t: Table) -> list[float]:
    """The input slew the rule searches a table's load at: its last (the driving input's max_transition)."""
    return [t.index_1[-1]]


def every_slew(t: Table) -> list[float]:
    """The input slews the rule reads a table at: every value of its own index_1 (between them a
    bilinear table is linear in slew, so its largest over the axis is at one of them)."""
    return list(t.index_1)


def worst_transition(tables: list[Table], load: float, what: str = "pin", slews: Slews = every_slew) -> float:
    """The largest transition over the tables at a load, over each table's input slews (every_slew; a
    fit of other rules passes others).  A load outside the tables' common range is an error, never
    extrapolated."""
    lo, hi = load_range(tables, what)
    if not lo <= load <= hi:
        raise LimitError(f"{what}: load {load:.4g} F is outside the tables' loads {lo:.4g} F to {hi:.4g} F")
    return max(interpolate(t.index_1, t.index_2, t.values, s, load) for t in tables for s in slews(t))


def load_reaching(tables: list[Table], target: float, what: str = "pin",
                  slews: Slews = last_slew) -> tuple[float, bool]:
    """The smallest load at which the worst transition at the given slews (last_slew: the rule's; a fit
    of other rules passes others) reaches target, and True; (the last load, False) where it stays below
    target up to there.  Exact for bilinear tables: between two consecutive loads
    of all the tables' indices each (table, slew) is linear in load, so the first crossing is the least
    root among them."""
    lo, hi = load_range(tables, what)
    loads = sorted({c for t in tables for c in t.index_2 if lo <= c <= hi} | {lo, hi})

    def lines(c):
        return [interpolate(t.index_1, t.index_2, t.values, s, c) for t in tables for s in slews(t)]

    prev = lines(loads[0])
    if max(prev) >= target:
        raise LimitError(f"{what}: the worst transition is {max(prev):.4g} s at the tables' first load "
                         f"{loads[0]:.4g} F, already at or over {target:.4g} s: the limit lies below the tables")
    for c0, c1 in zip(loads, loads[1:]):
        cur = lines(c1)
        if max(cur) >= target:
            return min(c0 + (target - a) * (c1 - c0) / (b - a) for a, b in zip(prev, cur) if b >= target), True
        prev = cur
    return hi, False


def output_limits(cell: Cell, name: str, default_max_transition: float) -> list[Limit]:
    """max_capacitance and max_transition of an output by the rule; none for a pin without transition
    tables (a tie cell's)."""
    pin = cell.pins[name]
    tables = transition_tables(pin)
    if not tables:
        return []
    what = f"{cell.name} {name}"
    load, reached = load_reaching(tables, default_max_transition, what)
    own = pin.capacitance or 0.0
    if load <= own:
        raise LimitError(f"{what}: limit load {load:.4g} F is not over the pin's own capacitance {own:.4g} F")
    basis = REACHED if reached else LAST_LOAD
    return [Limit(cell.name, name, "max_capacitance", load - own, basis, load),
            Limit(cell.name, name, "max_transition", worst_transition(tables, load, what), basis, load)]


def input_slews(cell: Cell, name: str) -> list[float]:
    """The input slews of every table the pin is an index of: index_1 of delay and constraint tables
    whose related_pin it is, index_2 of the constraint tables of its own pin (constrained_pin_transition)."""
    out = []
    for pin_name, tg in cell.timing_groups():
        for t in tg.tables.values():
            if t.kind in ("delay", "constraint") and tg.related_pin == name:
                out += t.index_1
            if t.kind == "constraint" and pin_name == name:
                out += t.index_2
    return out


def input_limit(cell: Cell, name: str, default_max_transition: float) -> Limit:
    slews = input_slews(cell, name)
    if slews:
        return Limit(cell.name, name, "max_transition", max(slews), SLEW_END)
    return Limit(cell.name, name, "max_transition", default_max_transition, DEFAULT)


def cell_limits(cell: Cell, default_max_transition: float | None) -> list[Limit]:
    """Every limit the rule gives a cell: each input's max_transition, each output's max_capacitance and
    max_transition (outputs with transition tables)."""
    if default_max_transition is None or not default_max_transition > 0:
        raise LimitError(f"{cell.name}: no default_max_transition to read the limits by "
                         f"(got {default_max_transition!r})")
    out = []
    for name, pin in cell.pins.items():
        if pin.direction == "input":
            out.append(input_limit(cell, name, default_max_transition))
        elif pin.direction in ("output", "inout"):
            out += output_limits(cell, name, default_max_transition)
    return out


def set_limits(cell: Cell, default_max_transition: float | None) -> list[Limit]:
    """Write the rule's limits into the cell's pins (every limit attribute of its pins set afresh: one the
    rule does not give is cleared) and return them."""
    limits = cell_limits(cell, default_max_transition)
    for pin in cell.pins.values():
        if pin.direction in ("input", "output", "inout"):
            pin.max_transition = pin.max_capacitance = None
    for lim in limits:
        setattr(cell.pins[lim.pin], lim.attribute, lim.value)
    return limits
