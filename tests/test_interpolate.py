"""The one table lookup (model.lookup.interpolate, OpenSTA's), on tables written here.

References: closed forms computed in this file from the surface's formula, never from the lookup.
Bilinear interpolation in the axis values is exact on a + b*x + c*y + d*x*y, inside the axes and
(extended from the end intervals) outside them; on a product p(x)*q(y) it is the product of the
piecewise-linear interpolations of p and q, and the chord of t^2 through a and b is (a + b)*t - a*b,
so on x^2*y, x*y^2 and x^2*y^2 its value at any point is known in closed form and its error at a cell's
middle is ym*(x1 - x0)^2/4, xm*(y1 - y0)^2/4 and the product of the two chords less xm^2*ym^2.
OpenSTA's own lookup is compared with this one in tests/test_release.py (one off-grid point of a written
library) and tests/test_index_per_table.py (inside and beyond the axes).
"""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

from jaggedpin.errors import JaggedpinError
from jaggedpin.model import lookup
from jaggedpin.model.lookup import TableError, interpolate, segment

# 4 x 3, unevenly spaced (no two intervals of an axis the same width)
X = [0.5, 1.0, 2.5, 6.0]          # index_1
Y = [0.1, 0.4, 1.5]               # index_2
A, B, C, D = 2.0, -0.7, 3.1, 0.45  # a + b*x + c*y + d*x*y: four different nonzero coefficients


def bilinear_surface(x, y):
    return A + B * x + C * y + D * x * y


def table(f, xs=X, ys=Y):
    """values[i][j] = f(index_1[i], index_2[j])."""
    return [[f(x, y) for y in ys] for x in xs]


def chord(t, a, b):
    """The chord of t^2 through t = a and t = b, at t (closed form)."""
    return (a + b) * t - a * b


def inside(axis, k, share):
    """A point of interval k of an axis, `share` of its width from the lower end."""
    return axis[k] + share * (axis[k + 1] - axis[k])


def test_the_table_is_what_the_tests_need():
    """Four corners all different, axes unevenly spaced and increasing."""
    v = table(bilinear_surface)
    assert len({v[0][0], v[0][-1], v[-1][0], v[-1][-1]}) == 4
    for axis in (X, Y):
        widths = [b - a for a, b in zip(axis, axis[1:])]
        assert all(w > 0 for w in widths) and len(set(widths)) == len(widths)


# (interval of index_1, interval of index_2): first and last of each, and an inner one of index_1
CELLS = {"first-first": (0, 0), "last-first": (2, 0), "first-last": (0, 1), "last-last": (2, 1),
         "inner-last": (1, 1)}


@pytest.mark.parametrize("kx, ky", CELLS.values(), ids=[f"interpolate-exact-{k}" for k in CELLS])
@pytest.mark.parametrize("sx, sy", [(0.37, 0.81), (0.5, 0.5), (0.93, 0.06)])
def test_exact_on_a_bilinear_surface_off_the_grid(kx, ky, sx, sy):
    """Off the grid in both axes, in the first, an inner and the last interval of each: the lookup is
    a + b*x + c*y + d*x*y to rounding."""
    x, y = inside(X, kx, sx), inside(Y, ky, sy)
    assert X[kx] < x < X[kx + 1] and Y[ky] < y < Y[ky + 1]
    assert interpolate(X, Y, table(bilinear_surface), x, y) == pytest.approx(bilinear_surface(x, y), rel=1e-12)


@pytest.mark.parametrize("i", range(len(X)))
@pytest.mark.parametrize("j", range(len(Y)))
def test_on_the_grid_the_tables_own_value(i, j):
    """At every index point, the first and last included, the table's own value."""
    v = table(bilinear_surface)
    assert interpolate(X, Y, v, X[i], Y[j]) == pytest.approx(v[i][j], rel=1e-12)


# surfaces not bilinear: (formula, error at the middle (xm, ym) of [x0, x1] x [y0, y1] in closed form)
CURVED = {
    "x2y": (lambda x, y: x * x * y, lambda x0, x1, y0, y1: (y0 + y1) / 2 * (x1 - x0) ** 2 / 4),
    "xy2": (lambda x, y: x * y * y, lambda x0, x1, y0, y1: (x0 + x1) / 2 * (y1 - y0) ** 2 / 4),
    "x2y2": (lambda x, y: x * x * y * y,
             lambda x0, x1, y0, y1: (chord((x0 + x1) / 2, x0, x1) * chord((y0 + y1) / 2, y0, y1)
                                     - ((x0 + x1) / 2) ** 2 * ((y0 + y1) / 2) ** 2)),
}


@pytest.mark.parametrize("kx, ky", CELLS.values(), ids=list(CELLS))
@pytest.mark.parametrize("name", CURVED, ids=[f"interpolate-error-{k}" for k in CURVED])
def test_the_known_error_at_a_cells_middle_on_a_curved_surface(name, kx, ky):
    """At the middle of a cell (first, inner and last intervals among them), lookup - surface is the
    closed-form error of bilinear interpolation there (module docstring), and it is not zero."""
    f, error = CURVED[name]
    x0, x1, y0, y1 = X[kx], X[kx + 1], Y[ky], Y[ky + 1]
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    expected = error(x0, x1, y0, y1)
    assert expected > 0.01
    assert interpolate(X, Y, table(f), xm, ym) - f(xm, ym) == pytest.approx(expected, rel=1e-9)


# outside the grid: (x, y, index_1 interval, index_2 interval) the extrapolation extends
BEYOND = {
    "below-index_1": (0.2, inside(Y, 1, 0.3), 0, 1),
    "above-index_1": (8.0, inside(Y, 0, 0.6), 2, 0),
    "below-index_2": (inside(X, 2, 0.4), 0.02, 2, 0),
    "above-index_2": (inside(X, 0, 0.7), 2.5, 0, 1),
    "below-both": (0.2, 0.02, 0, 0),
    "above-both": (8.0, 2.5, 2, 1),
    "below-index_1-above-index_2": (0.2, 2.5, 0, 1),
    "above-index_1-below-index_2": (8.0, 0.02, 2, 0),
}


@pytest.mark.parametrize("x, y, kx, ky", BEYOND.values(), ids=[f"interpolate-beyond-{k}" for k in BEYOND])
def test_outside_the_grid_linear_extrapolation_from_the_end_segments(x, y, kx, ky):
    """Beyond the axes in each direction and both at once: on x^2*y^2 the product of the chords of x^2
    and y^2 through the end segment of each axis (the inner interval where a coordinate is inside);
    neither the value at the nearest grid edge (clamping) nor the surface itself."""
    f = CURVED["x2y2"][0]
    expected = chord(x, X[kx], X[kx + 1]) * chord(y, Y[ky], Y[ky + 1])
    got = interpolate(X, Y, table(f), x, y)
    assert got == pytest.approx(expected, rel=1e-12)
    clamped = f(min(max(x, X[0]), X[-1]), min(max(y, Y[0]), Y[-1]))
    assert got != pytest.approx(clamped, rel=1e-3) and got != pytest.approx(f(x, y), rel=1e-3)


@pytest.mark.parametrize("x, y", [v[:2] for v in BEYOND.values()], ids=list(BEYOND))
def test_outside_the_grid_a_bilinear_surface_extends_exactly(x, y):
    """The extension of the end cells of a + b*x + c*y + d*x*y is that surface itself."""
    assert interpolate(X, Y, table(bilinear_surface), x, y) == pytest.approx(bilinear_surface(x, y), rel=1e-12)


def test_two_point_axes():
    """A 2 x 2 table in SI units (s, F): exact on a bilinear surface inside and outside; the middle of
    [[1, 2], [3, 5]] is (1 + 2 + 3 + 5)/4, and (0.2, 0.7) and (0.7, 0.2) read index_1 as the rows:
    0.8*0.3*1 + 0.2*0.3*3 + 0.8*0.7*2 + 0.2*0.7*5 = 2.24 and 0.3*0.8*1 + 0.7*0.8*3 + 0.3*0.2*2
    + 0.7*0.2*5 = 2.74."""
    xs, ys = [10e-12, 1.5e-9], [0.5e-15, 80e-15]

    def f(x, y):
        return 20e-12 + 0.3 * x + 2.5e3 * y + 4e12 * x * y

    for x, y in ((0.3e-9, 11e-15), (3e-9, 0.1e-15), (1e-12, 120e-15)):
        assert interpolate(xs, ys, table(f, xs, ys), x, y) == pytest.approx(f(x, y), rel=1e-12)
    v = [[1, 2], [3, 5]]
    assert interpolate([0, 1], [0, 1], v, 0.5, 0.5) == pytest.approx(2.75, rel=1e-12)
    assert interpolate([0, 1], [0, 1], v, 0.2, 0.7) == pytest.approx(2.24, rel=1e-12)
    assert interpolate([0, 1], [0, 1], v, 0.7, 0.2) == pytest.approx(2.74, rel=1e-12)


@pytest.mark.parametrize("x, k", [(0.3, 0), (0.5, 0), (0.9, 0), (1.0, 1), (2.5, 2), (4.0, 2), (6.0, 2), (9.0, 2)],
                         ids=lambda v: f"{v}")
def test_segment(x, k):
    """The interval used for x: the first below the axis and at its first value, the upper one at an
    inner value (1.0, 2.5), the last at and beyond the last value."""
    assert segment(X, x) == k


# what the lookup refuses: (index_1, index_2, values, the error's words)
REFUSED = {
    "index_1-decreasing": ([6.0, 2.5, 1.0, 0.5], Y, table(bilinear_surface), "index_1 is not increasing: 6 then 2.5"),
    "index_1-one-step-back": ([0.5, 2.5, 1.0, 6.0], Y, table(bilinear_surface), "index_1 is not increasing: 2.5 then 1"),
    "index_2-repeated": (X, [0.1, 0.4, 0.4], table(bilinear_surface), "index_2 is not increasing: 0.4 then 0.4"),
    "index_2-one-value": (X, [0.1], [[1.0]] * 4, "index_2 has 1 value"),
    "index_1-empty": ([], Y, [], "index_1 has 0 value"),
    "one-variable-table": (X, [], [[1.0, 2.0, 3.0, 4.0]], "index_2 has 0 value"),
    "values-transposed": (X, Y, [list(r) for r in zip(*table(bilinear_surface))], "values are 3 x 4, the axes 4 x 3"),
    "values-short-row": (X, Y, table(bilinear_surface)[:3], "values are 3 x 3, the axes 4 x 3"),
}


@pytest.mark.parametrize("i1, i2, v, words", REFUSED.values(), ids=[f"interpolate-refuses-{k}" for k in REFUSED])
def test_a_table_it_cannot_read_is_an_error_naming_it(i1, i2, v, words):
    """An axis with fewer than two values or not strictly increasing, or values not index_1 x index_2,
    is a TableError (a JaggedpinError) naming the axis or the shapes, never a value."""
    with pytest.raises(TableError, match=words.replace(".", r"\.")) as e:
        interpolate(i1, i2, v, 1.7, 0.9)
    assert isinstance(e.value, JaggedpinError)


def test_segment_refuses_an_axis_it_cannot_use():
    with pytest.raises(TableError, match="slews is not increasing"):
        segment([1.0, 3.0, 2.0], 2.5, "slews")
    with pytest.raises(TableError, match="loads has 1 value"):
        segment([1.0], 2.5, "loads")


# --- one lookup for every caller ---------------------------------------------------------------------

SRC = Path(__file__).resolve().parents[1] / "src" / "jaggedpin"
# the modules that read a Liberty table between its index values
CALLERS = ("check.playback", "check.verify.timing", "check.verify.sequential", "characterize.refine", "arcs.combinational",
           "arcs.constraint",
           "studies.twins", "studies.path.flow")


@pytest.mark.parametrize("module", CALLERS)
def test_every_caller_reads_tables_by_the_one_lookup(module):
    """Each module that looks up a table binds model.lookup.interpolate, not a copy."""
    import importlib
    m = importlib.import_module(f"jaggedpin.{module}")
    assert m.interpolate is lookup.interpolate


def copies(src: Path = SRC) -> list[str]:
    """Functions outside model/lookup.py named as a table lookup is (interpolate, bilinear, segment)."""
    out = []
    for path in sorted(src.rglob("*.py")):
        if path == src / "model" / "lookup.py":
            continue
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.FunctionDef) and node.name.lstrip("_") in ("interpolate", "bilinear", "segment"):
                out.append(f"{path.relative_to(src)}:{node.lineno}: {node.name}")
    return out


def test_no_copy_of_the_lookup_in_src():
    assert copies() == []


def test_a_copy_is_found(tmp_path):
    """The scan above fails on a copy (a planted module defining bilinear)."""
    (tmp_path / "model").mkdir()
    (tmp_path / "model" / "lookup.py").write_text("def interpolate():\n    pass\n")
    (tmp_path / "refine.py").write_text("def bilinear(a, b):\n    return a\n")
    assert copies(tmp_path) == ["refine.py:1: bilinear"]
