"""Index grids of our delay tables: the shipped grid of the reference corner plus midpoints, so one
cell has one index_1/index_2 at every corner; each corner's own shipped grid kept for the comparison."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .. import kit
from ..model import Cell
from ..model.function import Arc
from .ports import CharacterizeError

REFINE = True                             # our tables: the shipped grid plus midpoints (refine_grid)
REFERENCE_CORNER = kit.DEFAULT_CORNER     # every corner's tables use this corner's shipped grid


@dataclass
class Grid:
    """index_1 (input_net_transition) and index_2 (total_output_net_capacitance), SI units."""
    slews: list[float]
    loads: list[float]


def shipped_grid(shipped: Cell, output: str, related_pin: str) -> Grid:
    """The index grid of the shipped cell_rise/cell_fall table of an arc (grid only, no values)."""
    for t in shipped.pins[output].timing:
        if t.related_pin == related_pin:
            for name in ("cell_rise", "cell_fall"):
                tab = t.tables.get(name)
                if tab and tab.index_1 and tab.index_2:
                    return Grid(list(tab.index_1), list(tab.index_2))
    raise CharacterizeError(f"{shipped.name}: no shipped index grid for {related_pin}->{output}")


def _with_midpoints(axis: list[float]) -> list[float]:
    mids = [float(np.sqrt(a * b)) for a, b in zip(axis[:-1], axis[1:])]
    return sorted(list(axis) + mids)


def refine_grid(grid: Grid) -> Grid:
    """The shipped grid with the geometric midpoint of every index_1 and index_2 segment added
    (7x7 -> 13x13); the shipped points stay a subset, for the comparison.

    Delay is curved in input slew and in load at slow inputs and small loads (the output moves
    before the input reaches its threshold).  Measured on inv_1 (rc): bilinear interpolation, as
    OpenSTA does it, between the shipped 7x7 points is off from ngspice by up to 6-7% at the
    points halfway between index values (39% where cell_fall passes near zero); between 13x13
    points by at most 2.2% (1.8 ps where cell_fall passes near zero)."""
    return Grid(_with_midpoints(grid.slews), _with_midpoints(grid.loads))


def on_axis(axis: list[float], ours: list[float]) -> bool:
    """Is every value of axis on ours (relative 1e-6)?"""
    o = np.asarray(ours, float)
    return all(np.isclose(o, x, rtol=1e-6, atol=0).any() for x in axis)


def liberty_grids(cell: str, lib: str, corner: str, arcs: list[Arc], shipped: Cell) -> tuple[dict, dict | None]:
    """Per arc, the index grid of our tables and, where it differs, the corner's shipped grid.

    Our tables at every corner use the reference corner's shipped grid (refined), so that one
    cell has the same index_1/index_2 at every corner and OpenSTA reads the corners side by side.
    The kit's ss and ff grids differ (ss slews reach further, loads differ a little), so at those
    corners the shipped points are run as well, for the comparison only (compare_tables)."""
    own = {(a.pin, a.related_pin): shipped_grid(shipped, a.pin, a.related_pin) for a in arcs}
    ref = own
    if corner != REFERENCE_CORNER:
        try:
            ref_shipped = kit.shipped_cell(cell, lib, REFERENCE_CORNER)
        except kit.KitError as e:
            raise CharacterizeError(f"{cell}: no shipped table at the reference corner {REFERENCE_CORNER} "
                                    f"gives the common index grid ({e})") from None
        ref = {k: shipped_grid(ref_shipped, k[0], k[1]) for k in own}
    grids = {k: refine_grid(g) for k, g in ref.items()} if REFINE else dict(ref)
    differ = {k: g for k, g in own.items() if not (on_axis(g.slews, grids[k].slews) and on_axis(g.loads, grids[k].loads))}
    return grids, (differ or None)
