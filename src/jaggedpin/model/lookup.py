"""A two-variable table read between and beyond its index values, as OpenSTA reads a Liberty table:
the one lookup of every caller (playback and setup and hold checks, the characteriser's refinement and
window settings, the studies), so what they judge and what they refine by is the same arithmetic.

Inside the axes the value is bilinear in the axis values (exact on a + b*x + c*y + d*x*y).  Outside
them it is the same formula on the end interval of each axis: linear extrapolation from the end
segments, OpenSTA's behaviour (tests/test_release.py and tests/test_index_per_table.py compare it with
OpenSTA's `sta`; tests/test_interpolate.py holds the closed forms).
"""
from __future__ import annotations

import numpy as np

from ..errors import JaggedpinError


class TableError(JaggedpinError):
    """A table cannot be looked up: an axis with fewer than two values or not increasing, or values
    whose shape is not the axes'."""


def axis_values(axis, name: str = "axis") -> np.ndarray:
    """One index as floats: two or more values, strictly increasing (Liberty's index order)."""
    a = np.asarray(axis, float)
    if a.ndim != 1 or len(a) < 2:
        raise TableError(f"{name} has {a.size} value(s): a table needs two or more per axis to interpolate")
    steps = np.diff(a)
    if not (steps > 0).all():
        k = int(np.argmin(steps > 0))
        raise TableError(f"{name} is not increasing: {a[k]:.6g} then {a[k + 1]:.6g} (values {k} and {k + 1})")
    return a


def segment(axis, x: float, name: str = "axis") -> int:
    """Index k of the interval [axis[k], axis[k+1]] used for x: the one holding it (the upper one at an
    inner index value), the first below the axis, the last at and beyond its end."""
    return _segment_of(axis_values(axis, name), x)


def _segment_of(a: np.ndarray, x: float) -> int:
    """segment() on an axis already checked by axis_values."""
    return min(max(int(np.searchsorted(a, x, side="right")) - 1, 0), len(a) - 2)


def interpolate(index_1, index_2, values, x: float, y: float) -> float:
    """values[i][j] (at index_1[i], index_2[j]) read at (x, y): bilinear in the axis values inside the
    axes, linear extrapolation from the end segments outside them (OpenSTA's table lookup).  Raises
    TableError for an axis of fewer than two values or not increasing, and values not len(index_1) x
    len(index_2) (a one-variable table has no index_2: it is refused, not read)."""
    a1, a2 = axis_values(index_1, "index_1"), axis_values(index_2, "index_2")
    v = np.asarray(values, float)
    if v.shape != (len(a1), len(a2)):
        raise TableError(f"values are {' x '.join(map(str, v.shape))}, the axes {len(a1)} x {len(a2)} "
                         "(index_1 values by index_2 values)")
    i, j = _segment_of(a1, x), _segment_of(a2, y)
    u = (x - a1[i]) / (a1[i + 1] - a1[i])
    w = (y - a2[j]) / (a2[j + 1] - a2[j])
    return float((1 - u) * (1 - w) * v[i, j] + u * (1 - w) * v[i + 1, j]
                 + (1 - u) * w * v[i, j + 1] + u * w * v[i + 1, j + 1])
