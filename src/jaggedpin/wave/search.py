"""Bisection for the boundary of a monotone pass/fail test (setup, hold, recovery, removal,
minimum pulse width: the offset where clock-to-output push-out crosses its criterion).

Each round evaluates `per_round` points inside the bracket at once (one ngspice session can run
them together), so a round narrows the bracket by per_round + 1; per_round=1 is plain bisection.
"""
from __future__ import annotations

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
    the brackets of nearby criteria start narrow once one has been searched."""

    def __init__(self, criteria, passing: float, failing: float, resolution: float):
        if resolution <= 0 or passing == failing:
            raise ValueError("a search needs two distinct ends and a positive resolution")
        self.criteria = tuple(criteria)
        self.sign = 1.0 if passing > failing else -1.0
        self.resolution = resolution
        self.runs: list[tuple[float, float]] = []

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
        """The midpoint of each criterion's bracket still wider than the resolution (one per distinct value)."""
        xs = []
        for c in self.criteria:
            p, f = self.bracket(c)
            if abs(p - f) > self.resolution:
                x = 0.5 * (p + f)
                if not any(abs(x - y) < 1e-15 for y in xs):
                    xs.append(x)
        return xs

    def check_monotone(self, what: str = "") -> None:
        """Every passing run of a criterion lies on the passing side of every failing one, else SearchError."""
        for c in self.criteria:
            ok = [self.sign * x for x, f in self.runs if f <= c]
            bad = [self.sign * x for x, f in self.runs if not f <= c]
            if ok and bad and min(ok) <= max(bad):
                raise SearchError(f"{what}: non-monotone at criterion {c:g}: a run at {self.sign * max(bad):.6g} fails "
                                  f"beyond one at {self.sign * min(ok):.6g} that passes")
