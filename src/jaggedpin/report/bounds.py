"""Gates: a figure against its bound, and, where it misses the bound, against its GAPS.md row.

One function (`judge`) gives every verdict; the real checks and their just-past-the-limit tests both
call it, through the per-check functions that compute the figure (accuracy.edge_verdicts,
playback.offgrid_verdicts, chains.verdicts, ...).  The rules:

- within the bound and no row: pass.  Within the bound with a row: FAIL (the row must go).
- over the bound and no row: FAIL.
- over the bound with a row: the row's measured value is a ceiling.  A figure worse than it by more
  than the margin GAPS.md's preamble states FAILs, printing both; one better than it by more than the
  margin passes as `gap` and says the row can be tightened; otherwise `gap`.

The bounds themselves are the mission's and the issues' (each named where it is set, below).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import JaggedpinError
from . import gaps


class GateError(JaggedpinError):
    """A figure cannot be judged: no bound for its kind, or a unit that is not its row's."""


@dataclass(frozen=True)
class Bound:
    """A figure's limit.  below: the figure passes at most `value` (an error); otherwise it passes
    only above `value` (a planted fault's move must exceed it)."""
    value: float
    unit: str = "%"
    below: bool = True

    def met(self, figure: float) -> bool:
        if not math.isfinite(figure):
            return False
        return figure <= self.value if self.below else figure > self.value

    def text(self) -> str:
        return f"{'' if self.below else '> '}{self.value:g}{self.unit}"


# The mission: median |error| per cell and output edge against the shipped tables (reports/release1.md).
ACCURACY = {"rc": Bound(10.0), "plain": Bound(25.0)}
# Issue 5/12: worst off-grid point of an arc's table against direct ngspice.
OFFGRID = Bound(5.0)
# Issue 12: OpenSTA on our Liberty against whole-path ngspice, random chains.
CHAINS = {"worst": Bound(5.0), "median": Bound(2.0)}
# Issue 12: input pin capacitance against the shipped value; the median over the sample, and each pin
# (issue 20: a pin x2 must not hide in the median).
PINCAP = {"median": Bound(10.0), "pin": Bound(10.0)}
# Release 3: every path figure (effort model, OpenSTA, OpenSTA+SDF) against whole-path ngspice.
PATH = Bound(10.0)
# Release 2: the effort fit's worst error at held-out loads.
EFFORT_HOLDOUT = Bound(5.0)


def accuracy_bound(kind: str) -> Bound:
    """The mission bound of a netlist kind; a kind without one (c, the C-only diagnostic) is an error."""
    if kind not in ACCURACY:
        raise GateError(f"netlist kind {kind!r} has no accuracy bound (bounded: {', '.join(ACCURACY)}); "
                        "it is reported, not judged")
    return ACCURACY[kind]


@dataclass(frozen=True)
class Verdict:
    """One judged figure: status is pass, gap or FAIL; message says why for gap and FAIL."""
    gap_id: str
    check: str
    figure: float
    bound: Bound
    status: str
    message: str = ""
    ceiling: float | None = None
    detail: str = ""

    @property
    def ok(self) -> bool:
        return self.status != "FAIL"

    @property
    def figure_text(self) -> str:
        if math.isfinite(self.figure) and self.figure == int(self.figure) and not self.bound.unit:   # a count
            f = f"{int(self.figure)}"
        else:
            f = f"{self.figure:.3g}" if abs(self.figure) < 0.1 else f"{self.figure:.2f}"
        return f"{f}{self.bound.unit}" + (f" ({self.detail})" if self.detail else "")

    @property
    def result(self) -> str:
        """pass, gap (ceiling X), or FAIL, as the CI summary prints it."""
        if self.status == "gap":
            return f"gap (ceiling {self.ceiling:g}{self.bound.unit})"
        return self.status


def judge(gap_id: str, check: str, figure: float, bound: Bound, *, detail: str = "",
          rows: list[gaps.Gap] | None = None, margin: float | None = None) -> Verdict:
    """The verdict on one figure (module docstring).  rows and margin default to GAPS.md's."""
    rows = gaps.read() if rows is None else rows
    row = next((g for g in rows if g.id == gap_id), None)
    v = dict(gap_id=gap_id, check=check, figure=float(figure), bound=bound, detail=detail)
    if bound.met(figure):
        if row is None:
            return Verdict(**v, status="pass")
        return Verdict(**v, status="FAIL", message=f"{gap_id}: met now ({figure:g}{bound.unit}, bound "
                       f"{bound.text()}): remove its row from GAPS.md")
    if row is None:
        return Verdict(**v, status="FAIL", message=f"{gap_id}: {figure:g}{bound.unit} misses the bound "
                       f"{bound.text()} and is not a row of GAPS.md")
    value, unit = gaps.measured_value(row)
    if unit != bound.unit:
        raise GateError(f"{gap_id}: GAPS.md measures it in {unit!r}, the check in {bound.unit!r}")
    margin = gaps.margin() if margin is None else margin
    worse = figure > value + margin if bound.below else figure < value - margin
    better = figure < value - margin if bound.below else figure > value + margin
    if not math.isfinite(figure) or worse:
        return Verdict(**v, status="FAIL", ceiling=value,
                       message=f"{gap_id}: {figure:g}{unit} is worse than its GAPS.md row's measured "
                               f"{value:g}{unit} (margin {margin:g} points)")
    note = (f"{gap_id}: {figure:.2f}{unit} is better than its row's {value:g}{unit}: the row can be "
            f"tightened") if better else ""
    return Verdict(**v, status="gap", ceiling=value, message=note)
