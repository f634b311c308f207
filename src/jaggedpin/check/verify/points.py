"""Where the stage looks: points between a table's index values, and the grid's own corners and middle.

Off the grid: on each axis the geometric midpoints of consecutive index values (never an index value),
five spread evenly with the first and last interval among them, every slew with every load: a point in
the last interval of each axis, off both grids.  On the grid: the four corners and the middle point,
where a value written wrong shows in full.
"""
from __future__ import annotations

import numpy as np

SPREAD = 5   # midpoints per axis


def spread(n: int, k: int = SPREAD) -> list[int]:
    """k indices spread evenly over range(n), first and last included."""
    return sorted({int(round(x)) for x in np.linspace(0, n - 1, min(k, n))})


def midpoints(axis, which=None) -> list[float]:
    """Geometric midpoints of consecutive index values (arithmetic where one is 0)."""
    a = [float(x) for x in axis]
    mids = [float(np.sqrt(a[k] * a[k + 1])) if a[k] > 0 else (a[k] + a[k + 1]) / 2 for k in range(len(a) - 1)]
    which = spread(len(mids)) if which is None else which
    return [mids[k] for k in which if k < len(mids)]


def offgrid(table, slew_pick=None, load_pick=None) -> list[tuple[int, int, float, float]]:
    """(i, j, slew, load) of every slew midpoint with every load midpoint of a table's own index."""
    slews, loads = midpoints(table.index_1, slew_pick), midpoints(table.index_2 or [0.0, 0.0], load_pick)
    return [(i, j, s, ld) for i, s in enumerate(slews) for j, ld in enumerate(loads)]


def ongrid(table) -> list[tuple[int, int, float, float]]:
    """(i, j, slew, load) of the table's four corners and its middle point (index n // 2 of each axis)."""
    i2 = table.index_2 or [0.0]
    m, n = len(table.index_1), len(i2)
    ij = dict.fromkeys([(0, 0), (0, n - 1), (m - 1, 0), (m - 1, n - 1), (m // 2, n // 2)])
    return [(i, j, float(table.index_1[i]), float(i2[j])) for i, j in ij]
