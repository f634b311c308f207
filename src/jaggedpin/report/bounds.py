"""Gates: a figure against its bound, and, where it misses the bound, against GAPS.md.

Two functions give every verdict; the real checks and their just-past-the-limit tests both call
them, through the per-check functions that compute the figure (accuracy.edge_verdicts,
playback.offgrid_verdicts, chains.verdicts, ...).

An accuracy figure of a model (`judge_model`: a cell of one library, corner and netlist kind, and one
of its gates) is never a gap.  Within its bound it passes, and FAILs if GAPS.md lists the model as
missing that gate (the row must go).  Over its bound it FAILs unless the model is left out of the
written libraries (GAPS.md, "Left out of the written libraries") with that gate among its misses;
then it is `left out`, and FAILs all the same if the figure is worse than the listed one by more
than the margin (the row must carry the run's figure).  An accuracy figure of no one model (a median
over a library, a timed path or chain) has no row at all: over its bound it FAILs.

Any other figure (`judge`: a tool's problems, a run time) has the figures table's rules:
- within the bound and no row: pass.  Within the bound with a row: FAIL (the row must go).
- over the bound and no row: FAIL.
- over the bound with a row: the row's measured value is a ceiling.  A figure worse than it by more
  than the margin GAPS.md's preamble states FAILs, printing both; one better than it by more than the
  margin passes as `gap` and says the row can be tightened; otherwise `gap`.

The bounds are the specification's (each named where it is set, below).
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
    only above `value` (a move that must exceed it)."""
    value: float
    unit: str = "%"
    below: bool = True

    def met(self, figure: float) -> bool:
        if not math.isfinite(figure):
            return False
        return figure <= self.value if self.below else figure > self.value

    def text(self) -> str:
        return f"{'' if self.below else '> '}{self.value:g}{self.unit}"


# The specification: median |error| per cell and output edge against the shipped tables (reports/release1.md).
ACCURACY = {"rc": Bound(10.0), "plain": Bound(25.0)}
# Issue 22: a Liberty entry that is no table (function, three_state, timing_sense, timing_type, limits
# inside their tables' range) against what ngspice shows: none may disagree (check.verify.entries);
# an output's max_transition against ngspice's worst transition at its max_capacitance, as OFFGRID.
ENTRIES = Bound(0.0)
ENTRIES_NGSPICE = Bound(5.0)
# The specification: the worst error at points no table saw (the Liberty read back at off-grid slew and
# load, interpolated as OpenSTA does) against direct transistor-level runs.
OFFGRID = Bound(5.0)
# The specification: a setup or hold table at off-grid points, the data moved to the file's value minus
# 5 ps fails the criterion in ngspice and plus 5 ps passes it: |file - ngspice's boundary| under 5 ps.
OFFGRID_CONSTRAINT = Bound(5.0, "ps")
# The specification: a setup or hold table against the shipped one, per cell, table and edge: median
# |error| at most 10% of the shipped value, or 10 ps where the shipped value is under 100 ps in
# magnitude; judged as the median of each point's |error| over its allowance, in % (at most 100%).
CONSTRAINT = Bound(100.0)
CONSTRAINT_SHARE, CONSTRAINT_FLOOR, CONSTRAINT_SMALL = 0.10, 10e-12, 100e-12
# The specification: whole timed paths, OpenSTA on our Liberty against whole-path ngspice: the worst
# |error| over the committed chains and both launched edges, at most 10% (check.chains.verdicts).  The
# project's own figures beside it, the median |error| and the sign of every chain, are scores printed in
# the CI summary, never judged (check.chains.scores).
CHAINS = {"worst": Bound(10.0)}
# Issue 54: at least twelve committed chains timed on the written library (more than eleven).
CHAINS_TIMED = Bound(11.0, " chains", below=False)
# The specification: input pin capacitance against the shipped value, the median over the pins and
# each pin (a pin x2 must not hide in the median).
PINCAP = {"median": Bound(10.0), "pin": Bound(10.0)}
# The specification: whole timed paths (effort model, OpenSTA, OpenSTA+SDF) against whole-path ngspice.
PATH = Bound(10.0)
# The specification: the effort model's worst error at held-out loads, against direct ngspice.
EFFORT_HOLDOUT = Bound(5.0)

# Issue 23: each pin limit a Liberty file writes (max_capacitance, max_transition) against the kit's rule
# (model.limits) applied to the same file's tables, |written / rule - 1|: the file writes 6 significant
# digits and its tables 7, so a limit written from its own tables is within 1e-4% of the rule read back;
# a limit off by 5% is 50 times the bound (check.limits.file_verdicts).
LIMITS = Bound(0.1)

# The tests' own bounds, each where the test that sets it says why; judged here so that they stand in
# the CI summary and have their just-past cases like the specification's.
# tests/test_static_cells.py: a pin of a cell without timing (diode_2 DIODE, lpflow_bleeder_1 SHORT)
# against the shipped capacitance.
PINCAP_STATIC = Bound(25.0)
# tests/test_effort.py: tau (inv_1's capacitive-load fit, rise/fall average) of tens of ps, over 5 ps
# and at most 50 ps; each edge's tau over 0; p_inv (each edge and the average) over 0.4 and at most 2.
EFFORT_TAU = {"low": Bound(5.0, "ps", below=False), "high": Bound(50.0, "ps"), "edge": Bound(0.0, "ps", below=False)}
EFFORT_P_INV = {"low": Bound(0.4, "", below=False), "high": Bound(2.0, "")}
# tests/test_three_state.py: a tri-state driver's own Z capacitance counted as OpenSTA counts it (the
# index is the load outside the cell plus Z's): OpenSTA on the written Liberty against ngspice of the same
# net (the driver on its rc netlist into the set_load, the test's own deck) at points of the table's own
# index, where the lookup is exact: worst |error| of delay and of transition per output edge.
TRISTATE_LOAD = Bound(1.0)
# tests/test_timestep.py: the step characterize lets ngspice take against one bounded to 1/100 of the
# output edge: a delay moves at most 0.2% (of the value, or of 150 ps: 0.3 ps), a transition 1%.
TIMESTEP = {"delay": Bound(0.2), "transition": Bound(1.0)}
# tests/test_release.py: OpenSTA's two corners of one design, ff ahead of tt: tt's arrival minus ff's
# over 0 ps (the kit's own ff/tt ratio of the cell is below 1).
CORNER_ORDER = Bound(0.0, "ps", below=False)


def accuracy_bound(kind: str) -> Bound:
    """The specification's bound of a netlist kind; a kind without one (c, the C-only diagnostic) is an error."""
    if kind not in ACCURACY:
        raise GateError(f"netlist kind {kind!r} has no accuracy bound (bounded: {', '.join(ACCURACY)}); "
                        "it is reported, not judged")
    return ACCURACY[kind]


LEFT = "left out"       # the status of a listed model's missed gate
NOT_RUN = "not run"     # the status of a check GAPS.md lists as unable to run on a written library


@dataclass(frozen=True)
class Verdict:
    """One judged figure: status is pass, gap, left out or FAIL; message says why for all but pass.
    model and gate: the model (gaps.model_id) and its gate, for an accuracy figure of one model."""
    gap_id: str
    check: str
    figure: float
    bound: Bound
    status: str
    message: str = ""
    ceiling: float | None = None
    detail: str = ""
    model: str = ""
    gate: str = ""

    @property
    def ok(self) -> bool:
        return self.status != "FAIL"

    @property
    def figure_text(self) -> str:
        if self.gap_id.startswith("notrun/"):        # judge_run: the detail says what ran or why not
            return self.detail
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
        if self.status in (LEFT, NOT_RUN):
            return f"{self.status} (GAPS.md)"
        return self.status


def judge(gap_id: str, check: str, figure: float, bound: Bound, *, detail: str = "",
          rows: list[gaps.Gap] | None = None, margin: float | None = None) -> Verdict:
    """The verdict on one figure (module docstring).  rows and margin default to GAPS.md's."""
    rows = gaps.read() if rows is None else rows
    row = next((g for g in rows if g.id == gap_id), None)
    v = dict(gap_id=gap_id, check=check, figure=float(figure), bound=bound, detail=detail)
    if gaps.is_accuracy(gap_id):      # an accuracy figure of no one model: no row can hold it
        if row is not None:
            raise GateError(f"{gap_id}: an accuracy figure stands as a row of figures not yet met")
        if bound.met(figure):
            return Verdict(**v, status="pass")
        return Verdict(**v, status="FAIL", message=f"{gap_id}: {figure:g}{bound.unit} misses the bound "
                       f"{bound.text()} (an accuracy figure: never a gap)")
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


def judge_model(model: str, gate: str, gap_id: str, check: str, figure: float, bound: Bound, *,
                detail: str = "", left: list[gaps.LeftOut] | None = None,
                margin: float | None = None) -> Verdict:
    """The verdict on one accuracy gate of one model (module docstring): pass, FAIL or left out.
    left and margin default to GAPS.md's section "Left out of the written libraries" and its margin."""
    form = gaps.GATE_FORMS.get(gate.split("/", 1)[0])
    if form is None or not form.match(gate):
        raise GateError(f"{gap_id}: gate {gate!r} of {model} is of no known form ({', '.join(gaps.GATE_FORMS)})")
    left = gaps.left_out() if left is None else left
    row = next((r for r in left if r.model == model), None)
    miss = row.miss(gate) if row else None
    v = dict(gap_id=gap_id, check=check, figure=float(figure), bound=bound, detail=detail, model=model, gate=gate)
    if bound.met(figure):
        if miss is None:
            return Verdict(**v, status="pass")
        return Verdict(**v, status="FAIL", message=f"{model} {gate}: met now ({figure:g}{bound.unit}, bound "
                       f"{bound.text()}): remove it from the model's row under '{gaps.LEFT_OUT}' (and the row, "
                       "if no other miss is left), so the model is written again")
    if miss is None:
        listed = f" (its row lists {', '.join(m.gate for m in row.misses)})" if row else ""
        return Verdict(**v, status="FAIL", message=f"{model} {gate}: {figure:g}{bound.unit} misses the bound "
                       f"{bound.text()}: leave the model out, listed with this miss under '{gaps.LEFT_OUT}'"
                       f"{listed}")
    if miss.unit != bound.unit:
        raise GateError(f"{model} {gate}: GAPS.md measures it in {miss.unit!r}, the check in {bound.unit!r}")
    margin = gaps.margin() if margin is None else margin
    if not math.isfinite(figure) or figure > miss.value + margin:
        return Verdict(**v, status="FAIL", ceiling=miss.value,
                       message=f"{model} {gate}: {figure:g}{bound.unit} is worse than its listed "
                               f"{miss.value:g}{miss.unit} (margin {margin:g} points): the row must carry this "
                               "run's figure")
    note = (f"{model} {gate}: {figure:.2f}{bound.unit} is better than its listed {miss.value:g}{miss.unit}: the "
            f"row can carry this run's figure") if figure < miss.value - margin else ""
    return Verdict(**v, status=LEFT, ceiling=miss.value, message=note)



def judge_run(gap_id: str, check: str, why_not: str = "", *, rows: list[gaps.Gap] | None = None) -> Verdict:
    """Whether a check could run on a written library.  It ran (why_not empty): pass, and FAIL while
    GAPS.md still has a notrun/ row for it (the row must go).  It could not (why_not says why, e.g. the
    models it needs are left out): `not run` where GAPS.md has its notrun/ row, FAIL otherwise; never a
    pass or a skip."""
    if not gap_id.startswith("notrun/"):
        raise GateError(f"{gap_id}: a check's run is judged by a notrun/ id")
    rows = gaps.read() if rows is None else rows
    row = next((g for g in rows if g.id == gap_id), None)
    v = dict(gap_id=gap_id, check=check, figure=0.0 if why_not else 1.0, bound=Bound(1, "", below=False))
    if not why_not:
        if row is None:
            return Verdict(**v, status="pass", detail="ran")
        return Verdict(**v, status="FAIL", detail="ran", message=f"{gap_id}: ran now: remove its row from GAPS.md")
    if row is None:
        return Verdict(**v, status="FAIL", detail=why_not, message=f"{gap_id}: cannot run ({why_not}) and is not "
                       "a row of GAPS.md")
    return Verdict(**v, status=NOT_RUN, detail=why_not)
