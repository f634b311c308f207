"""Index grids of our delay tables: each arc starts from the corner's own shipped grid (its points kept,
so the comparison with the kit's tables is point for point) and is refined where interpolation needs
it (characterize.refine).  A grid belongs to one output edge of one kind of timing group of a pin
pair (`GridKey`), so cell_rise and cell_fall of a group may carry different index_1/index_2."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..model import Cell
from .ports import CharacterizeError


@dataclass
class Grid:
    """index_1 (input_net_transition) and index_2 (total_output_net_capacitance), SI units."""
    slews: list[float]
    loads: list[float]


# (output pin, related pin, timing_type, output edge): True rising, False falling, None both (a group
# whose two output edges share one index, e.g. a flip-flop's clock-to-output group)
GridKey = tuple


def shipped_grid(shipped: Cell, output: str, related_pin: str) -> Grid:
    """The index grid of the shipped cell_rise/cell_fall table of an arc (grid only, no values)."""
    for t in shipped.pins[output].timing:
        if t.related_pin == related_pin:
            for name in ("cell_rise", "cell_fall"):
                tab = t.tables.get(name)
                if tab and tab.index_1 and tab.index_2:
                    return Grid(list(tab.index_1), list(tab.index_2))
    raise CharacterizeError(f"{shipped.name}: no shipped index grid for {related_pin}->{output}")


def own_loads(loads, shipped_own: float, own: float) -> list[float]:
    """A tri-state output's load index from the kit's: the kit counts its Z pin's own capacitance in the
    index (each value is the load outside the cell plus the pin's: its first is Z's capacitance plus
    0.5 fF), as OpenSTA counts a driver's own pin in the load it looks the driver's tables up at
    (tests/cases/tristate_load).  Ours holds the same loads outside the cell plus our own pin's
    (shipped_own, own: the kit's and ours, F, of the table's output edge)."""
    return [x - shipped_own + own for x in loads]


def grid_for(grids: dict, pin: str, related_pin: str, timing_type: str, out_rising: bool | None) -> Grid | None:
    """The grid of one output edge of a group: its own key, else the key both edges share, else a grid
    given per pin pair (the studies' single-grid plans); None if there is none."""
    for k in ((pin, related_pin, timing_type, out_rising), (pin, related_pin, timing_type, None), (pin, related_pin)):
        if k in grids:
            return grids[k]
    return None


def on_axis(axis: list[float], ours: list[float]) -> bool:
    """Is every value of axis on ours (relative 1e-6)?"""
    o = np.asarray(ours, float)
    return all(np.isclose(o, x, rtol=1e-6, atol=0).any() for x in axis)


def position(axis, x: float) -> int:
    """Index of x on an axis (relative 1e-9), or -1."""
    a = np.asarray(axis, float)
    hit = np.flatnonzero(np.isclose(a, x, rtol=1e-9, atol=0))
    return int(hit[0]) if hit.size else -1
