"""Bisection for the boundary of a monotone pass/fail test (setup, hold, recovery, removal,
minimum pulse width: the offset where clock-to-output push-out crosses its criterion).

Each round evaluates `per_round` points inside the bracket at once (one ngspice session can run
them together), so a round narrows the bracket by per_round + 1; per_round=1 is plain bisection.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from typing import Callable, Sequence

from ..errors import JaggedpinError


class SearchError(JaggedpinError):
    """The test does not bracket a boundary, or gives a non-monotone answer."""


@dataclass
class Boundary:
    """The bracket [passing, failing] the search ended with, and every point it ran."""
    passing: float
    failing: float
    evaluations: list[tuple[float, bool]] = field(default_factory=list)

    @property
    def value(self) -> float:
        """The midpoint of the final bracket."""
        return 0.5 * (self.passing + self.failing)


def bisect(test: Callable[[Sequence[float]], Sequence[bool]], passing: float, failing: float,
           tolerance: float, per_round: int = 1, max_rounds: int = 60, check_ends: bool = True) -> Boundary:
    """The boundary between `passing` (test true) and `failing` (test false), to within `tolerance`.

    test(xs) returns one bool per x.  The two ends may be in either order (a setup search passes at
    large offsets, a hold search at small ones).  With check_ends the ends are run first and a
    bracket whose ends do not pass and fail raises SearchError naming them."""
    if tolerance <= 0:
        raise ValueError("tolerance must be positive")
    evals: list[tuple[float, bool]] = []
    if check_ends:
        ok = list(test([passing, failing]))
        evals += [(passing, ok[0]), (failing, ok[1])]
        if not ok[0] or ok[1]:
            raise SearchError(f"no boundary in [{passing:.6g}, {failing:.6g}]: the test gives "
                              f"{ok[0]} at {passing:.6g} and {ok[1]} at {failing:.6g} (wanted True, False)")
    for _ in range(max_rounds):
        if abs(failing - passing) <= tolerance:
            return Boundary(passing, failing, evals)
        xs = [passing + (failing - passing) * (k + 1) / (per_round + 1) for k in range(per_round)]
        res = list(test(xs))
        if len(res) != len(xs):
            raise SearchError(f"the test gave {len(res)} answers for {len(xs)} points")
        evals += list(zip(xs, res))
        # monotone: passes then fails along the bracket
        seen_fail = False
        for x, r in zip(xs, res):
            if r and seen_fail:
                raise SearchError(f"non-monotone test: passes at {x:.6g} after failing nearer {passing:.6g}")
            seen_fail |= not r
        new_pass = passing
        new_fail = failing
        for x, r in zip(xs, res):
            if r:
                new_pass = x
            else:
                new_fail = x
                break
        passing, failing = new_pass, new_fail
    raise SearchError(f"no convergence to {tolerance:.3g} in {max_rounds} rounds: [{passing:.6g}, {failing:.6g}]")


class Levels:
    """The brackets of several criteria on one figure that falls monotonically as the offset moves
    toward the passing end (a constraint search: the push-out of the clock-to-output delay).  A run
    at offset x with figure f passes criterion c when f <= c; every run serves every criterion, so
    the brackets of nearby criteria start narrow once one has been searched.

    Each round's points (next_points): where both ends of a criterion's bracket have a finite figure,
    the offset where the figure reaches the criterion is interpolated between them (in the log of the
    figure where both are positive: a push-out grows about exponentially toward failure) and the two
    points RESOLUTION/2 either side of it are run, which close the bracket when the estimate is that
    close; otherwise, or when the last round's points did not halve the bracket, its midpoint.  With
    interpolate False, always the midpoint: the points run depend on the ends alone, so a figure that
    moves by a few parts per million between runs (two Magic extractions of one cell differ so) moves
    the bracket only where a run's figure lies that close to a criterion."""

    def __init__(self, criteria, passing: float, failing: float, resolution: float, interpolate: bool = True):
        if resolution <= 0 or passing == failing:
            raise ValueError("a search needs two distinct ends and a positive resolution")
        self.criteria = tuple(criteria)
        self.interpolate = interpolate     # False: midpoints only (fixed points, the same in every run)
        self.sign = 1.0 if passing > failing else -1.0
        self.resolution = resolution
        self.runs: list[tuple[float, float]] = []
        self._asked: tuple[int, list[float]] | None = None      # (runs seen, points) of the last next_points
        self._width: dict[float, float] = {}                     # criterion -> its bracket's width then

    def add(self, x: float, figure: float) -> None:
        self.runs.append((float(x), float(figure)))

    def bracket(self, criterion: float) -> tuple[float, float]:
        """(passing, failing): the passing run nearest the failing end and the failing run nearest the
        passing end, for that criterion."""
        ok = [x for x, f in self.runs if f <= criterion]
        bad = [x for x, f in self.runs if not f <= criterion]
        if not ok or not bad:
            raise SearchError(f"criterion {criterion:g}: no {'passing' if not ok else 'failing'} run yet")
        return min(ok, key=lambda x: self.sign * x), max(bad, key=lambda x: self.sign * x)

    def next_points(self) -> list[float]:
        """The points of the next round for each criterion whose bracket is still wider than the
        resolution (one per distinct value; the class docstring says which).  Asked again before a
        run is added, the same points."""
        if self._asked is not None and self._asked[0] == len(self.runs):
            return list(self._asked[1])
        figure = {}
        for x, f in self.runs:
            figure.setdefault(x, f)
        xs, widths = [], {}
        for c in self.criteria:
            p, f = self.bracket(c)
            width = abs(p - f)
            if width <= self.resolution:
                continue
            widths[c] = width
            before = self._width.get(c)
            est = None
            if (self.interpolate and width > 2 * self.resolution and math.isfinite(figure[f]) and math.isfinite(figure[p])
                    and (before is None or width <= before / 2)):
                est = _cross(p, figure[p], f, figure[f], c)
            if est is None:
                pts = [0.5 * (p + f)]
            else:
                lo, hi = min(p, f) + self.resolution / 4, max(p, f) - self.resolution / 4
                pts = [min(max(est + d, lo), hi) for d in (-self.resolution / 2, self.resolution / 2)]
            for x in pts:
                if not any(abs(x - y) < 1e-15 for y in xs):
                    xs.append(x)
        self._width.update(widths)
        self._asked = (len(self.runs), xs)
        return list(xs)

    def check_monotone(self, what: str = "") -> None:
        """Every passing run of a criterion lies on the passing side of every failing one, else SearchError."""
        for c in self.criteria:
            ok = [self.sign * x for x, f in self.runs if f <= c]
            bad = [self.sign * x for x, f in self.runs if not f <= c]
            if ok and bad and min(ok) <= max(bad):
                raise SearchError(f"{what}: non-monotone at criterion {c:g}: a run at {self.sign * max(bad):.6g} fails "
                                  f"beyond one at {self.sign * min(ok):.6g} that passes")


def _cross(x0: float, f0: float, x1: float, f1: float, level: float) -> float | None:
    """Where the figure reaches `level` between (x0, f0) and (x1, f1), f0 <= level < f1: interpolated
    in log(figure) when both are positive, else linearly; None when the two do not straddle it."""
    if not f0 <= level < f1:
        return None
    if f0 > 0:
        t = (math.log(level) - math.log(f0)) / (math.log(f1) - math.log(f0))
    else:
        t = (level - f0) / (f1 - f0)
    return x0 + t * (x1 - x0)
