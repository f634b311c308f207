"""Setup and hold of a flip-flop's data pins: `setup_rising` and `hold_rising` groups on each data pin
(related_pin the clock), rise_constraint and fall_constraint over related_pin_transition (the clock's)
x constrained_pin_transition (the data's).  rise_constraint is the data pin's rising edge,
fall_constraint its falling one.  Each table carries its own index (Liberty allows it, the writer
writes it): the corner's shipped constraint axes, refined by measurement where interpolation needs it
(`refine_tables`).

The criterion (the shipped libraries' own `violation_delay_degrade_pct : 10`): a data edge at a given
offset from the clock edge passes when the output captures the level the flop must store with a
clock-to-output delay at most PUSH_OUT_PCT above the reference (the same point with the data edge
at the passing end of its search, `ends`), and, after its crossing, the output
reaches and stays within GLITCH of vdd of that level until the window ends (the glitch criterion).
Offsets are between the 50% crossings (the header's input thresholds) of data and clock:

- setup (constraint > 0: data before the clock): the data edge takes the pin to the level to be
  captured; the preload stored the other one, so the output must make an edge.  A large offset
  passes, a small (negative: data after the clock) one fails.
- hold (constraint > 0: data after the clock): the data pin sits at the level to be captured from
  well before the clock edge, and its edge back to the other level comes `offset` after the clock's;
  the output must make the edge to the captured level and keep it.  A large offset passes, a small
  one (the data gone back before the clock) fails.  rise_constraint: the data pin rises late (the
  flop captures 0).

Each (group, data edge, clock slew, data slew) of a table is a bisection on the offset
(wave.search.Levels): all points of a cell advance together, one ngspice session a round, each round
halving every bracket, down to RESOLUTION, at most ROUNDS rounds.  Each run gives the push-out
itself, so one run answers the table's criterion and the study's (STUDY_PCT, at the shipped grid's
points only: reports/constraints.md) at once.  The value written is the passing end of the final
bracket (at most RESOLUTION pessimistic).  The output the criterion watches is the first output that
follows the data pin (Q), loaded with LOAD_INDEX of its delay grid's loads.

The index of each table (`refine_tables`): the shipped points are searched over their whole span,
by midpoints alone, so they repeat run to run.  Then in rounds, every interval of each axis not yet
probed is probed at its one-third point on the log scale (never a geometric midpoint, where the gate
check.setup_hold judges) at every value of the other axis: the data edge run at the table's bilinear
value there minus and plus PROBE_THRESHOLD, the probe passing when the first fails and the second
passes (ngspice's boundary within PROBE_THRESHOLD of the interpolation); each interval first at
PROBE_FIRST values of the other axis, the rest only where those pass.  Where a probe misses, the
interval's geometric midpoint joins that axis and the new points are searched from the interpolation
of the table so far corrected by the probes' estimates (Grid.guess; widened where the guess misses).  It stops when every probe passes,
or at the cap: AXIS_POINTS per axis, REFINE_ROUNDS rounds that insert points (a last round of probes
checks the last insertions).  A probe that misses at the cap is kept with its figures (probe rows of
the cell's points: `cap_misses`).
"""
from __future__ import annotations

import dataclasses
import json
import math
from dataclasses import dataclass, field

import numpy as np
import pandas as pd

from ..characterize.ports import CharacterizeError
from ..characterize.refine import midpoint, third   # as the delay tables' probes and insertions
from ..model import Cell, Table, TimingGroup
from ..model.lookup import interpolate
from ..sim import deck
from ..wave import measure
from ..wave.search import Levels
from ..wave.stimulus import edges, flat, input_pct, output_pct, ramp_for
from .base import Plan
from .combinational import SETTLE, T0

PUSH_OUT_PCT = 10.0          # the table's criterion (the shipped `violation_delay_degrade_pct`)
STUDY_PCT = (5.0, 20.0)      # the criterion study's other push-outs, at the shipped grid's points
GLITCH = 0.10                # after its crossing the output stays within this part of vdd of the level
SPAN = 0.7e-9                # s: the search's ends, this far beyond half the data edge and half the clock
#                              edge on either side of the clock's 50% crossing (`ends`: the passing end is the reference)
RESOLUTION = 1e-12           # s: the final bracket
ROUNDS = 16                  # bisection rounds at most per criterion (4 ns to 1 ps takes 12)
PRELOAD = 1e-9               # s the preload's output is first given to settle (4x on a retry)
MARGIN = 0.5e-9              # s between the preload's data edges and the furthest offset's
WINDOW = 1.5e-9                # s after the clock edge at least; and WINDOW_REFS reference delays
WINDOW_REFS = 4
TMAX = 50e-12                # s: the largest step (ngspice's error control does the rest)
LOAD_INDEX = 0               # the output's load: this index of its clock-to-output grid's loads
OFFGRID_BOUND = 5e-12        # s: the specification's +-5 ps off-grid bound (report.bounds.OFFGRID_CONSTRAINT)
# A probe passes within this share of OFFGRID_BOUND (2 ps).  The interpolation error at an interval's
# geometric midpoint, where the gate judges, is 9/8 of that at its log third on a surface smooth in log
# slew; on one smooth in slew, the ratio of (x - lo)(hi - x) at the two points: 1.3-1.6x for the 2.7:1 to
# 7:1 intervals of a refined axis (with the values written up to RESOLUTION pessimistic, a probe within
# 2 ps leaves the midpoint within about 3.8 ps), 2.1x and 2.7x for the shipped 10-500 ps (tt) and
# 10-2500 ps (ss) intervals.  Measured at hd tt (2026-12-18): the gate's worst, 2.41 ps on dfxtp_1 rc,
# is at such a point (setup fall, data 71 ps: a 10-500 ps data interval whose probes passed).
PROBE_SHARE = 0.4
PROBE_THRESHOLD = PROBE_SHARE * OFFGRID_BOUND
AXIS_POINTS = 9              # the cap on points per axis: the fixed axis every table had before had 9
REFINE_ROUNDS = 6            # the cap on rounds that insert points: 3 shipped points to 9, one a round
PROBE_FIRST = 3              # an interval's probes at this many values of the other axis first (the rest
#                              only where those pass: one miss splits the interval)
GUESS_SPAN = (16e-12, 8e-12)  # s: a new point's first bracket either side of the interpolation of the
#                              table so far, in the first refining round and after (measured on dfxtp_1
#                              rc: the 3x3 grid's interpolation misses its midpoints by up to 14 ps, the
#                              5x5 grid's by up to 5.5 ps)
PROBED_SPAN = 4e-12          # s: the same where the probes of its interval corrected the guess (Grid.guess);
#                              measured on dfxtp_1 and dfxtp_2, rc and plain, hd tt (2026-12-18, 218 points): the
#                              corrected guess misses the value found by a median 0.8 ps, 90% within 4.0 ps (the
#                              interpolation alone: 4.8 ps, 11.9 ps)
WIDEN, WIDEN_ROUNDS = 4, 3     # a guess that misses: its bracket GUESS_SPAN x 4, 16, 64, then the search's end
GROUPS = ("setup_rising", "hold_rising")
TABLE = {True: "rise_constraint", False: "fall_constraint"}
AXES = ("related_pin_transition", "constrained_pin_transition")


@dataclass
class ConstraintSpec:
    """One search: a group of a data pin, its data edge, the clock's and the data's slew (indexes on
    the table's index), the offset of the run (s), and what the search found.  `arc` and `state` index
    the group and the data edge for the runner's bookkeeping.  role "probe": not a search but the
    record of one probe (refine_tables), its figures in `result`."""
    arc: int
    state: int
    group: str
    pin: str               # the data pin (constrained)
    related_pin: str       # the clock
    output: str            # the output the criterion watches
    data_rising: bool      # the constrained edge (rise_constraint)
    captured: int          # the data level the flop must store at the clock edge
    out_level: int         # the output's level after storing it
    i_slew: int
    i_load: int            # the data slew's index (the table's index_2)
    slew: float            # the clock's transition
    data_slew: float
    load: float            # on the output
    depth: int             # 0: on the shipped grid (searched over the whole span); k: added in refining round k
    pre_slew: float        # the preload's clock slew (the grid's first)
    offset: float = 0.0
    settle: float = PRELOAD
    window: float = WINDOW
    reference: float = float("nan")      # clock-to-output delay at the passing end (`ends`)
    found: dict = field(default_factory=dict)   # criterion % -> [passing, failing] offsets
    rounds: int = 0
    runs: int = 0
    result: dict | None = None   # the search's measurement at `offset` (the sweep then runs it no more)
    measured: dict = field(default_factory=dict, repr=False)   # offset -> the search's measurement there
    role: str = "grid"     # "grid": a point of the table; "probe": a probe's record
    probe: str = ""        # a probe's axis and interval

    def label(self, cell: str) -> str:
        return (f"{cell} {self.group} {self.related_pin}->{self.pin} data {'rise' if self.data_rising else 'fall'} "
                f"clock slew {self.slew:.4g} s data slew {self.data_slew:.4g} s offset {self.offset:.4g} s")


@dataclass
class Schedule:
    pre: float        # 0-100% of the preload's clock edges
    fall: float       # the clock's return to low starts
    early: float      # hold: the data edge to the captured level starts
    edge: float       # the measured clock edge starts
    ramp: float       # its 0-100% time
    c50: float        # its 50% crossing (the header's input threshold)
    dramp: float      # the data edge's 0-100% time
    data: float       # the constrained data edge starts
    tstop: float


def schedule(header, s: ConstraintSpec) -> Schedule:
    """Event times of one run: the preload stores the other level, the clock falls, (hold: the data
    goes to the captured level), the measured edge; the constrained data edge at `offset`."""
    pre = ramp_for(header, s.pre_slew, True)
    fall = T0 + pre + s.settle
    dramp = ramp_for(header, s.data_slew, s.data_rising)
    early = fall + pre
    edge = early + ramp_for(header, s.data_slew, not s.data_rising) + ends(header, s)[0] + dramp + MARGIN
    ramp = ramp_for(header, s.slew, True)
    c50 = edge + ramp * input_pct(header, True) / 100
    d_frac = input_pct(header, s.data_rising) / 100
    if s.group == "setup_rising":
        data = c50 - s.offset - dramp * d_frac
    else:
        data = c50 + s.offset - dramp * d_frac
    late = max(c50, data + dramp)
    tstop = late + s.window
    return Schedule(pre, fall, early, edge, ramp, c50, dramp, data, tstop)


class Constraint:
    """The kind: see the module docstring."""
    name = "constraint"
    on = ()
    timing_types = GROUPS
    groups = ("timing",)

    def applies(self, ctx) -> bool:
        return ctx.ff is not None

    def plan(self, ctx) -> Plan:
        """The shipped grid's points of every table; prepare adds the points its refinement inserts."""
        b = ctx.ff
        if not b.rising:
            raise CharacterizeError(f"{ctx.cell}: clocked on {b.clock}'s falling edge: setup_falling and "
                                    "hold_falling are not built yet")
        if ctx.shipped is None:
            raise CharacterizeError(f"{ctx.cell}: no shipped table gives the constraint grid at {ctx.lib} {ctx.corner}")
        specs, grids = [], {}
        for pin in b.data:
            grid = shipped_grid(ctx.shipped, pin, b.clock)
            slews, dslews = list(grid[0]), list(grid[1])
            out = watched_output(b.next_value, ctx.ports.outputs, pin)
            load = clock_load(ctx.shipped, b.clock, out)
            for gi, group in enumerate(GROUPS):
                arc = len(grids)
                grids[arc] = {"group": group, "pin": pin, "related_pin": b.clock, "shipped": grid}
                for si, rising in enumerate((True, False)):
                    # setup: the rising edge brings 1 to be captured; hold: the rising edge comes late, 0 is captured
                    captured = int(rising) if group == "setup_rising" else int(not rising)
                    level = b.next_value(out, {pin: captured})
                    for i, cs in enumerate(slews):
                        for j, ds in enumerate(dslews):
                            specs.append(ConstraintSpec(arc, si, group, pin, b.clock, out, rising, captured, level,
                                                        i, j, cs, ds, load, 0, slews[0]))
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): {len(specs)} setup and hold searches on the shipped grid")
        return Plan(specs, {"grids": grids})

    # --- one run -----------------------------------------------------------------------------

    def stimulus(self, ctx, s: ConstraintSpec) -> deck.Point:
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        sc = schedule(header, s)
        pwl = {s.related_pin: edges(0.0, [(T0, sc.pre, vdd), (sc.fall, sc.pre, 0.0), (sc.edge, sc.ramp, vdd)])}
        other, cap = vdd * (1 - s.captured), vdd * s.captured
        if s.group == "setup_rising":      # the other level (stored by the preload), then the captured one
            pwl[s.pin] = edges(other, [(sc.data, sc.dramp, cap)])
        else:                              # the captured level from `early`, back to the other one late
            pwl[s.pin] = edges(other, [(sc.early, ramp_for(header, s.data_slew, not s.data_rising), cap),
                                       (sc.data, sc.dramp, other)])
        for p in ctx.ff.data:
            if p != s.pin:
                pwl[p] = flat(0.0)
        loads = {o: 0.0 for o in cp.outputs}
        loads[s.output] = s.load
        ins, outs = cp.inputs, cp.outputs
        save = [f"v({deck.node(p, ins, outs)})" for p in (s.related_pin, s.pin)] + [f"v({deck.node(s.output, ins, outs)})"]
        return deck.Point(s.label(ctx.cell), pwl, loads, "tran", sc.tstop, TMAX, save)

    def measure(self, ctx, s: ConstraintSpec, plot) -> dict:
        """The clock-to-output delay of the edge to the captured level (inf where the output makes no
        such edge, or does not keep the level: the glitch criterion), and the measured offset.  An
        output not settled at the other level when the measured edge starts is an error (a retry)."""
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        sc = schedule(header, s)
        node = lambda p: f"v({deck.node(p, cp.inputs, cp.outputs)})"   # noqa: E731
        t, clk, d, q = plot["time"], plot[node(s.related_pin)], plot[node(s.pin)], plot[node(s.output)]
        target = vdd * s.out_level
        start = vdd - target
        v_at = float(np.interp(sc.edge, t, q))
        if abs(v_at - start) > SETTLE * vdd:
            raise measure.MeasureError(f"output at {v_at:.3f} V when the measured edge starts: the preload had not "
                                       f"settled it at {start:g} V within {s.settle:.3g} s")
        t_c = measure.crossing(t, clk, vdd * input_pct(header, True) / 100, True, sc.edge)
        t_d = measure.crossing(t, d, vdd * input_pct(header, s.data_rising) / 100, s.data_rising, sc.data - 1e-12)
        offset = t_c - t_d if s.group == "setup_rising" else t_d - t_c
        rises = bool(s.out_level)
        try:
            t_q = measure.crossing(t, q, vdd * output_pct(header, rises) / 100, rises, sc.edge)
        except measure.MeasureError:
            return {"delay": np.inf, "offset_measured": offset, "kept": False}
        after = np.asarray(t) >= t_q
        dev = np.abs(np.asarray(q)[after] - target)
        near = np.flatnonzero(dev <= GLITCH * vdd)
        kept = bool(near.size) and bool(np.all(dev[near[0]:] <= GLITCH * vdd))
        return {"delay": (t_q - t_c) if kept else np.inf, "offset_measured": offset, "kept": kept}

    def retry(self, ctx, s: ConstraintSpec, m: dict | None, error: Exception | None) -> str | None:
        if error is not None:      # the preload had not settled: four times as long
            s.settle *= 4
            return str(error)
        return None

    def describe(self, s: ConstraintSpec) -> dict:
        return {"pin": s.pin, "related_pin": s.related_pin, "timing_type": s.group, "output": s.output,
                "table": TABLE[s.data_rising], "arc": s.arc, "state": s.state, "i_slew": s.i_slew,
                "i_load": s.i_load, "slew": s.slew, "data_slew": s.data_slew, "load": s.load,
                "offset": s.offset, "reference": s.reference, "rounds": s.rounds, "runs": s.runs,
                "found": json.dumps({f"{k:g}": v for k, v in s.found.items()}), "depth": s.depth,
                "role": s.role, "probe": s.probe}

    # --- the searches ------------------------------------------------------------------------

    def prepare(self, ctx, specs: list[ConstraintSpec], simulate, tolerate: bool = False) -> None:
        """Every table's index refined by measurement (`refine_tables`, PUSH_OUT_PCT only): the points it
        inserts and one record per probe are appended to `specs`.  Each point ends at the passing end of
        its bracket, with that run's measurement (`known`), which build checks passes."""
        grids = refine_tables(ctx, specs, lambda batch, name: self.run_batch(ctx, batch, simulate, name))
        for s in specs:
            s.offset = s.found[PUSH_OUT_PCT][0]
            s.result = s.measured.get(s.offset)
        specs.extend(probe_records(grids))

    def known(self, s: ConstraintSpec) -> dict | None:
        """The search's own measurement at the offset found (its passing end), or a probe's figures: the
        runner keeps it instead of running the point again (None: the sweep runs it)."""
        return s.result

    def run_batch(self, ctx, batch, simulate, name) -> list[dict]:
        """One session of runs; a run whose preload had not settled runs again with a longer preload."""
        out = [None] * len(batch)
        todo = list(range(len(batch)))
        for attempt in range(3):
            res = simulate([batch[k] for k in todo], name if attempt == 0 else f"{name}_again{attempt}")
            again = []
            for k, plot in zip(todo, res.plots):
                try:
                    out[k] = self.measure(ctx, batch[k], plot)
                except measure.MeasureError as e:
                    self.retry(ctx, batch[k], None, e)
                    again.append(k)
            if not again:
                return out
            todo = again
        raise CharacterizeError(f"{batch[todo[0]].label(ctx.cell)}: the preload does not settle the output")

    def build(self, ctx, plan: Plan, rows: pd.DataFrame, cell: Cell) -> None:
        """setup_rising and hold_rising groups on each data pin, each table on its own index (the
        points its refinement kept): the passing end of each point's PUSH_OUT_PCT bracket, whose run at
        that offset (the search's own) must pass.  A probe that missed at the cap is logged."""
        for arc, g in plan.info["grids"].items():
            sub = rows[(rows.arc == arc) & (rows.role == "grid")]
            tables = {}
            for si, rising in enumerate((True, False)):
                part = sub[sub.state == si]
                what = f"{cell.name} {g['group']} {g['related_pin']}->{g['pin']} {TABLE[rising]}"
                xs, ys = sorted(set(part.slew)), sorted(set(part.data_slew))
                if len(part) != len(xs) * len(ys) or part.duplicated(["slew", "data_slew"]).any():
                    raise CharacterizeError(f"{what}: {len(part)} points do not make a {len(xs)} x {len(ys)} grid")
                values = np.full((len(xs), len(ys)), np.nan)
                for r in part.itertuples():
                    if not np.isfinite(r.delay) or r.delay > r.reference * (1 + PUSH_OUT_PCT / 100) * (1 + 1e-9):
                        raise CharacterizeError(f"{what}: the run at the value found ({r.offset:.4g} s, clock slew "
                                                f"{r.slew:.4g} s, data slew {r.data_slew:.4g} s) does not pass "
                                                f"({r.delay:.4g} s against {r.reference:.4g} s)")
                    values[xs.index(r.slew), ys.index(r.data_slew)] = r.offset
                for x in g["shipped"][0]:
                    if not _on(x, xs):
                        raise CharacterizeError(f"{what}: the shipped clock slew {x:.4g} s is not on the index")
                for y in g["shipped"][1]:
                    if not _on(y, ys):
                        raise CharacterizeError(f"{what}: the shipped data slew {y:.4g} s is not on the index")
                tables[TABLE[rising]] = Table("constraint", xs, ys, values.tolist())
            cell.pins[g["pin"]].timing.append(TimingGroup(g["related_pin"], None, g["group"], tables=tables))
        for r in cap_misses(rows).itertuples():
            ctx.log(f"{cell.name} ({ctx.netlist_kind}): {r.timing_type} {r.table} still misses at the cap: {r.probe}, "
                    f"{r.outcome}")


def ends(header, s: ConstraintSpec) -> tuple[float, float]:
    """(passing, failing) ends of a search: SPAN beyond half the data edge and half the clock edge
    either side of the clock's 50% crossing (the data settled SPAN before the clock edge starts, or
    starting SPAN after it ends: a slow clock edge latches anywhere along its ramp; measured at hd
    ss_n40C_1v44, whose grid reaches a 5 ns clock slew, dfxtp_1 and dfxtp_2 still captured data
    changing 0.71 ns after the clock's 50% crossing).  The passing end is the reference point."""
    half = ramp_for(header, s.data_slew, s.data_rising) / 2 + ramp_for(header, s.slew, True) / 2
    return half + SPAN, -(half + SPAN)


def search(ctx, specs: list[ConstraintSpec], runs, criteria=(PUSH_OUT_PCT,), refs: dict | None = None,
           guess=None) -> None:
    """The reference delay of every (group, data edge, clock slew) not in `refs` yet, then each point's
    bisection for each criterion; runs(batch, name) runs a batch in one session and returns each run's
    measurement.  The shipped grid's points (depth 0) search their whole span (`ends`); the others
    start from a span either side of a guess, (value, span) = guess(spec) (Grid.guess), both ends run;
    where the two do not bracket the boundary, the side that missed is widened WIDEN times,
    WIDEN_ROUNDS times, then taken to the search's end (the passing end passes by definition).  Each
    spec's `found`: criterion -> [passing, failing] offsets; `measured`: offset -> its run's measurement."""
    refs = {} if refs is None else refs
    end = {id(s): ends(ctx.header, s) for s in specs}
    firsts = references(ctx, specs, runs, refs, "constraint_reference")
    levels = {}
    for s in specs:
        s.reference = refs[(s.arc, s.state, s.slew)]
        s.window = max(WINDOW, WINDOW_REFS * s.reference)
        # the shipped grid's points (depth 0: the figures against the kit's tables) by midpoints alone,
        # the same in every run; measured: with interpolation there, dfxtp_2 rc's setup rise figure was
        # 188.77%, 188.79% and 188.83% of its allowance in three fresh builds
        levels[id(s)] = Levels(criteria, *end[id(s)], RESOLUTION, interpolate=s.depth > 0)
        levels[id(s)].add(end[id(s)][0], 0.0)
        s.runs = int(any(f is s for f in firsts))

    def add(todo, name):
        res = runs([dataclasses.replace(s, offset=x, measured={}) for s, x in todo], name)
        for (s, x), m in zip(todo, res):
            levels[id(s)].add(x, _push(m, s.reference))
            s.measured[x] = m
            s.runs += 1

    def bisect(group, name):
        for r in range(ROUNDS):
            todo = [(s, x) for s in group for x in levels[id(s)].next_points()]
            if not todo:
                return
            add(todo, f"{name}_round{r + 1}")
            for s, _ in todo:
                s.rounds = r + 1
        if any(levels[id(s)].next_points() for s in group):
            raise CharacterizeError(f"{ctx.cell}: setup/hold searches not within {RESOLUTION:.3g} s in {ROUNDS} rounds")

    first = [s for s in specs if s.depth == 0]
    if first:
        add([(s, end[id(s)][1]) for s in first], "constraint_fail_end")
        for s in first:
            if levels[id(s)].runs[-1][1] <= max(criteria):
                raise CharacterizeError(f"{s.label(ctx.cell)}: the output still captures at {end[id(s)][1]:.3g} s "
                                        "(no failing end)")
        bisect(first, "constraint")
    later = [s for s in specs if s.depth > 0]
    if later:
        if guess is None:
            raise CharacterizeError(f"{later[0].label(ctx.cell)}: a point off the shipped grid needs a guess")
        depth = later[0].depth
        first_guess = {id(s): guess(s) for s in later}
        g = {k: v[0] for k, v in first_guess.items()}
        span = {k: v[1] for k, v in first_guess.items()}
        add([(s, g[id(s)] + d * span[id(s)]) for s in later for d in (-1, 1)], f"constraint_guess{depth}")
        # a guess that missed: its bracket widened WIDEN times over, WIDEN_ROUNDS times, then to the end
        for w in range(1, WIDEN_ROUNDS + 2):
            todo = []
            for s in later:
                reach = span[id(s)] * WIDEN ** w if w <= WIDEN_ROUNDS else np.inf
                runs_s = levels[id(s)].runs[1:]          # the runs made (the first is the passing end, unrun)
                if all(f <= max(criteria) for _, f in runs_s):
                    todo.append((s, max(g[id(s)] - reach, end[id(s)][1])))
                elif not any(f <= min(criteria) for _, f in runs_s) and reach < np.inf:
                    todo.append((s, min(g[id(s)] + reach, end[id(s)][0])))
            if not todo:
                break
            add(todo, f"constraint_guess{depth}_wider{w}")
        bisect(later, f"constraint_depth{depth}")
    for s in specs:
        lv = levels[id(s)]
        lv.check_monotone(s.label(ctx.cell))
        s.found = {c: list(lv.bracket(c)) for c in lv.criteria}
    ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): setup and hold: {len(specs)} searches, {sum(s.runs for s in specs)} "
            f"runs, {max((s.rounds for s in specs), default=0)} rounds")


def references(ctx, specs: list[ConstraintSpec], runs, refs: dict, name: str) -> list[ConstraintSpec]:
    """The reference delay of each (group, data edge, clock slew) of specs not in refs yet, into refs:
    the data settled SPAN and more before the clock edge (`ends`), at the largest data slew among them
    (the longest edge, so every point's data settles as early).  Returns the specs run."""
    firsts = {}
    for s in specs:
        key = (s.arc, s.state, s.slew)
        if key not in refs and (key not in firsts or s.data_slew > firsts[key].data_slew):
            firsts[key] = s
    keys = list(firsts)
    if not keys:
        return []
    batch = [dataclasses.replace(firsts[k], offset=ends(ctx.header, firsts[k])[0], window=max(WINDOW, 5e-9),
                                 measured={}) for k in keys]
    ref = runs(batch, name)
    bad = [b for b, m in zip(batch, ref) if not np.isfinite(m["delay"])]
    if bad:
        raise CharacterizeError(f"{bad[0].label(ctx.cell)}: the output does not capture the data {bad[0].offset:.3g} s "
                                f"from the clock edge ({len(bad)} reference points)")
    refs.update({k: m["delay"] for k, m in zip(keys, ref)})
    return [firsts[k] for k in keys]


# --- the index of each table, refined by measurement ---------------------------------------------

def probe_passes(push_minus: float, push_plus: float) -> bool:
    """A probe passes when the data edge PROBE_THRESHOLD on the failing side of the table's value fails
    the criterion and the one PROBE_THRESHOLD on the passing side passes: ngspice's boundary lies
    within PROBE_THRESHOLD of the interpolation."""
    return (not push_minus <= PUSH_OUT_PCT) and push_plus <= PUSH_OUT_PCT


@dataclass
class Probe:
    """One probe of a table: the interval (lo, hi) of one axis (0: the clock's transition, 1: the data's)
    at the value `at` of the other, run at third(lo, hi) with the data edge at the table's value there
    (`value`) minus and plus PROBE_THRESHOLD; `push`: the push-out (%) of those two runs."""
    axis: int
    lo: float
    hi: float
    at: float
    round: int
    value: float = float("nan")
    push: tuple[float, float] = (float("nan"), float("nan"))
    outcome: str = ""          # "pass", "inserted" (its interval's midpoint joined the axis) or "cap: ..."
    runs: int = 0

    @property
    def point(self) -> tuple[float, float]:
        """(clock slew, data slew) of its runs."""
        p = third(self.lo, self.hi)
        return (p, self.at) if self.axis == 0 else (self.at, p)

    @property
    def passes(self) -> bool:
        return probe_passes(*self.push)

    @property
    def miss(self) -> float:
        """ngspice's boundary less the table's value at the probe's point (s), estimated on the log-linear
        trend of its two push-outs (a push-out grows about exponentially toward failure: wave.search);
        nan where either is not finite and positive or they do not fall toward the passing side."""
        pm, pp = self.push
        if not (np.isfinite(pm) and np.isfinite(pp) and pp > 0 and pm > pp):
            return float("nan")
        slope = (math.log(pp) - math.log(pm)) / (2 * PROBE_THRESHOLD)
        return float(-PROBE_THRESHOLD + (math.log(PUSH_OUT_PCT) - math.log(pm)) / slope)

    def describe(self) -> str:
        est = f", boundary about {self.miss * 1e12:+.1f} ps from it" if np.isfinite(self.miss) else ""
        return (f"{AXES[self.axis]} {self.lo * 1e12:.4g}-{self.hi * 1e12:.4g} ps at {self.point[self.axis] * 1e12:.4g} ps, "
                f"{AXES[1 - self.axis]} {self.at * 1e12:.4g} ps: table {self.value * 1e12:.2f} ps, push-out "
                f"{self.push[0]:.3g}% at -{PROBE_THRESHOLD * 1e12:g} ps, {self.push[1]:.3g}% at +{PROBE_THRESHOLD * 1e12:g} ps"
                + est)


@dataclass
class Grid:
    """One table's index as refined (refine_tables): its axes (clock slews, data slews), the value found
    at each point (the passing end of its search), its probes, and a spec of the table (`base`: group,
    pins, data edge, load) its new points and probes are made from."""
    base: ConstraintSpec
    axes: tuple[list[float], list[float]]
    values: dict = field(default_factory=dict)       # (clock slew, data slew) -> s
    probes: list[Probe] = field(default_factory=list)
    skipped: set = field(default_factory=set)        # (axis, lo, hi, at) not run: its interval missed already

    def value(self, x: float, y: float) -> float:
        """The table so far (the points found, not those inserted and not searched yet) at (x, y), read as
        OpenSTA reads a table (model.lookup)."""
        xs, ys = sorted({a for a, _ in self.values}), sorted({b for _, b in self.values})
        missing = [(a, b) for a in xs for b in ys if (a, b) not in self.values]
        if missing:
            raise CharacterizeError(f"{self.base.group}: no value found at clock slew {missing[0][0]:.4g} s, "
                                    f"data slew {missing[0][1]:.4g} s ({len(missing)} points of the grid)")
        return interpolate(xs, ys, [[self.values[(a, b)] for b in ys] for a in xs], x, y)

    def guess(self, x: float, y: float, depth: int) -> tuple[float, float]:
        """A new point's first guess and the half-width of its first bracket: the table so far there, plus
        on each axis where the point is new the miss its interval's probes estimated (Probe.miss at the
        third, times the ratio of (v - lo)(hi - v) at the midpoint and at the third: the interpolation
        error of a surface smooth in slew), interpolated along the other axis between the values probed,
        with PROBED_SPAN; where an axis has no such estimate, the table alone with GUESS_SPAN."""
        value, corrected = self.value(x, y), True
        known = (sorted({a for a, _ in self.values}), sorted({b for _, b in self.values}))
        for axis, v, at in ((0, x, y), (1, y, x)):
            if _on(v, known[axis]):
                continue
            ps = sorted((p for p in self.probes if p.axis == axis and np.isfinite(p.miss)
                         and math.isclose(midpoint(p.lo, p.hi), v, rel_tol=1e-9)), key=lambda p: p.at)
            if not ps:
                corrected = False
                continue
            lo, hi, t = ps[0].lo, ps[0].hi, third(ps[0].lo, ps[0].hi)
            gain = (v - lo) * (hi - v) / ((t - lo) * (hi - t))
            value += gain * float(np.interp(at, [p.at for p in ps], [p.miss for p in ps]))
        return value, (PROBED_SPAN if corrected else GUESS_SPAN[min(depth, len(GUESS_SPAN)) - 1])

    def open_probes(self, round_: int) -> list[Probe]:
        """The probes not run yet: every interval of each axis at every value of the other (a probe's
        figure depends only on its interval's two values, found once)."""
        done = {(p.axis, p.lo, p.hi, p.at) for p in self.probes} | self.skipped
        out = []
        for axis in (0, 1):
            a, other = self.axes[axis], self.axes[1 - axis]
            for lo, hi in zip(a[:-1], a[1:]):
                for at in other:
                    if (axis, lo, hi, at) not in done:
                        out.append(Probe(axis, lo, hi, at, round_, self.value(*_xy(axis, third(lo, hi), at))))
        return out

    def split(self, round_: int, may_insert: bool) -> tuple[list[float], list[float]]:
        """The round's probes judged: each interval one of them missed gets its midpoint, on each axis, while
        the axis has room (AXIS_POINTS) and may_insert (REFINE_ROUNDS); where there is no room for every
        such interval, those whose probes miss by most first (Probe.miss; an estimate that cannot be made
        counts as the largest), then the widest (log).  Each probe's outcome is set.  Returns the values
        inserted per axis (the axes updated)."""
        new = ([], [])
        for axis in (0, 1):
            mine = [p for p in self.probes if p.round == round_ and p.axis == axis]
            missed = {}
            for p in mine:
                if not p.passes:
                    missed.setdefault((p.lo, p.hi), []).append(p)
            room = max(AXIS_POINTS - len(self.axes[axis]), 0)
            worst = {k: max(abs(p.miss) if np.isfinite(p.miss) else np.inf for p in ps) for k, ps in missed.items()}
            order = sorted(missed, key=lambda k: (-worst[k], -math.log(k[1] / k[0]), k[0]))
            chosen = set(order[:room if may_insert else 0])
            why = (f"cap: {AXIS_POINTS} points on {AXES[axis]}" if may_insert or not room
                   else f"cap: {REFINE_ROUNDS} refining rounds")
            for p in mine:
                p.outcome = "pass" if p.passes else "inserted" if (p.lo, p.hi) in chosen else why
            new[axis].extend(midpoint(lo, hi) for lo, hi in sorted(chosen))
        for axis in (0, 1):
            self.axes[axis][:] = sorted(self.axes[axis] + new[axis])
        return new

    def misses(self) -> list[Probe]:
        """The probes that missed at the cap."""
        return [p for p in self.probes if p.outcome.startswith("cap")]


def _xy(axis: int, p: float, at: float) -> tuple[float, float]:
    return (p, at) if axis == 0 else (at, p)


def run_probes(ctx, todo: list[tuple[Grid, Probe]], runs, refs: dict, name: str) -> None:
    """Each probe's two runs in one session (after the reference delays of the probes' clock slews off
    the grid): the data edge at its value minus and plus PROBE_THRESHOLD; sets each probe's push-outs."""
    batch, owner = [], []
    for g, p in todo:
        x, y = p.point
        for d in (-PROBE_THRESHOLD, PROBE_THRESHOLD):
            batch.append(dataclasses.replace(g.base, slew=x, data_slew=y, offset=p.value + d, i_slew=-1, i_load=-1,
                                             depth=p.round, measured={}, found={}, role="probe", runs=0))
            owner.append(p)
    # a probe's clock slew off the grid: its own reference, run at the table's largest data slew
    stand_in = [dataclasses.replace(b, data_slew=g.axes[1][-1]) for (g, _), b in zip(todo, batch[::2])]
    ran = references(ctx, stand_in, runs, refs, f"{name}_reference")
    for r in ran:       # counted on the first probe at that clock slew
        next(p for (g, p), b in zip(todo, batch[::2]) if (b.arc, b.state, b.slew) == (r.arc, r.state, r.slew)).runs += 1
    for b in batch:
        b.reference = refs[(b.arc, b.state, b.slew)]
        b.window = max(WINDOW, WINDOW_REFS * b.reference)
    res = runs(batch, name)
    push = {}
    for b, p, m in zip(batch, owner, res):
        push.setdefault(id(p), []).append(_push(m, b.reference))
        p.runs += 1
    for _, p in todo:
        p.push = tuple(push[id(p)])


def probe_stages(todo: list[tuple[Grid, Probe]]) -> tuple[list, list]:
    """(first, later): per table, axis and interval, its probes at PROBE_FIRST of the other axis's values
    (spread evenly, the first and the last among them) first, the others later."""
    by = {}
    for g, p in todo:
        by.setdefault((id(g), p.axis, p.lo, p.hi), []).append((g, p))
    first, later = [], []
    for group in by.values():
        group.sort(key=lambda gp: gp[1].at)
        pick = {int(round(k)) for k in np.linspace(0, len(group) - 1, min(PROBE_FIRST, len(group)))}
        for k, gp in enumerate(group):
            (first if k in pick else later).append(gp)
    return first, later


def probe_round(ctx, grids, round_: int, runs, refs: dict, name: str = "constraint_probe") -> tuple[list, int]:
    """One round's probes of every table (Grid.open_probes), run in two stages (probe_stages): an interval
    that misses at its first values is split whatever the rest show, so its other probes are not run
    (Grid.skipped).  Each probe run joins its Grid's probes.  Returns ([(grid, probe)] run, number not run)."""
    todo = [(g, p) for g in grids for p in g.open_probes(round_)]
    if not todo:
        return [], 0
    first, later = probe_stages(todo)
    run_probes(ctx, first, runs, refs, f"{name}{round_}")
    missed = {(id(g), p.axis, p.lo, p.hi) for g, p in first if not p.passes}
    rest = [(g, p) for g, p in later if (id(g), p.axis, p.lo, p.hi) not in missed]
    for g, p in later:
        if (id(g), p.axis, p.lo, p.hi) in missed:
            g.skipped.add((p.axis, p.lo, p.hi, p.at))
    if rest:
        run_probes(ctx, rest, runs, refs, f"{name}{round_}_rest")
    for g, p in first + rest:
        g.probes.append(p)
    return first + rest, len(later) - len(rest)


def refine_tables(ctx, specs: list[ConstraintSpec], runs) -> dict[tuple[int, int], Grid]:
    """Every table's index refined by measurement (the module docstring): the shipped grid's points
    (specs) searched, then rounds of probes and inserted points.  The points inserted are appended to
    `specs`, each with its search; their i_slew, i_load index the final axes.  Returns each table's
    Grid by (arc, state)."""
    refs: dict = {}
    search(ctx, specs, runs, refs=refs)
    grids: dict[tuple[int, int], Grid] = {}
    for s in specs:
        g = grids.setdefault((s.arc, s.state), Grid(s, ([], [])))
        for axis, v in ((0, s.slew), (1, s.data_slew)):
            if v not in g.axes[axis]:
                g.axes[axis].append(v)
        g.values[(s.slew, s.data_slew)] = s.found[PUSH_OUT_PCT][0]
    for g in grids.values():
        g.axes[0].sort()
        g.axes[1].sort()
    for r in range(1, REFINE_ROUNDS + 2):
        todo, skipped = probe_round(ctx, grids.values(), r, runs, refs)
        if not todo:
            break
        new = []
        for g in grids.values():
            old_x = list(g.axes[0])
            nx, ny = g.split(r, r <= REFINE_ROUNDS)
            pts = [(x, y) for x in nx for y in g.axes[1]] + [(x, y) for x in old_x for y in ny]
            new += [dataclasses.replace(g.base, slew=x, data_slew=y, depth=r, offset=0.0, found={}, measured={},
                                        result=None, runs=0, rounds=0) for x, y in pts]
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): setup and hold round {r}: {len(todo)} probes, "
                f"{sum(not p.passes for _, p in todo)} missed, {skipped} not run (their interval missed), "
                f"{len(new)} points inserted")
        if not new:
            continue
        search(ctx, new, runs, refs=refs, guess=lambda s: grids[(s.arc, s.state)].guess(s.slew, s.data_slew, s.depth))
        for s in new:
            grids[(s.arc, s.state)].values[(s.slew, s.data_slew)] = s.found[PUSH_OUT_PCT][0]
        specs.extend(new)
    for s in specs:
        g = grids[(s.arc, s.state)]
        s.i_slew, s.i_load = g.axes[0].index(s.slew), g.axes[1].index(s.data_slew)
    for (arc, state), g in grids.items():
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): {g.base.group} {TABLE[g.base.data_rising]}: "
                f"{len(g.axes[0])} x {len(g.axes[1])}, {AXES[0]} "
                + ", ".join(f"{x * 1e12:.0f}" for x in g.axes[0]) + f" ps, {AXES[1]} "
                + ", ".join(f"{y * 1e12:.0f}" for y in g.axes[1]) + f" ps; {len(g.probes)} probes, "
                f"{len(g.misses())} missed at the cap")
    return grids


def probe_records(grids: dict[tuple[int, int], Grid]) -> list[ConstraintSpec]:
    """One spec per probe (role "probe"), its figures as its measurement, so the cell's points keep
    every probe: where it ran, the table's value there, both push-outs and its outcome."""
    out = []
    for g in grids.values():
        for p in g.probes:
            x, y = p.point
            out.append(dataclasses.replace(
                g.base, slew=x, data_slew=y, offset=p.value, i_slew=-1, i_load=-1, depth=p.round, role="probe",
                probe=p.describe(), runs=p.runs, rounds=0, found={}, measured={},
                result={"delay": np.nan, "push_minus": p.push[0], "push_plus": p.push[1], "outcome": p.outcome}))
    return out


def cap_misses(rows: pd.DataFrame) -> pd.DataFrame:
    """The probe rows of a cell's points (characterize's <cell>.points.csv, or the runner's rows) that
    missed at the cap: which table, axis, interval, the probe's figures and the cap reached."""
    if "role" not in rows or "outcome" not in rows:
        return rows.iloc[0:0]
    return rows[(rows.role == "probe") & rows.outcome.astype(str).str.startswith("cap")]


def _push(m: dict, reference: float) -> float:
    """Push-out in % of the reference delay (inf where the output did not capture or keep the level)."""
    return (m["delay"] / reference - 1) * 100 if np.isfinite(m["delay"]) else np.inf


def _on(x: float, axis) -> bool:
    return bool(np.isclose(np.asarray(axis, float), x, rtol=1e-6, atol=0).any())


def shipped_grid(shipped: Cell, pin: str, clock: str) -> tuple[list[float], list[float]]:
    """(clock slews, data slews) of the shipped setup_rising table of a data pin."""
    for tg in shipped.pins[pin].timing if pin in shipped.pins else []:
        if tg.related_pin == clock and tg.timing_type in GROUPS:
            tab = tg.tables.get("rise_constraint") or tg.tables.get("fall_constraint")
            if tab and tab.index_1 and tab.index_2:
                return list(tab.index_1), list(tab.index_2)
    raise CharacterizeError(f"{shipped.name}: no shipped setup or hold table of {pin} gives the grid")


def watched_output(next_value, outputs: list[str], pin: str) -> str:
    """The first output that follows the data pin (stores it as it is); next_value(output, state) is
    the output's level after a clock edge with the data at state."""
    for o in outputs:
        if next_value(o, {pin: 1}) == 1 and next_value(o, {pin: 0}) == 0:
            return o
    raise CharacterizeError(f"no output follows {pin} on the clock edge (outputs {outputs})")


def clock_load(model: Cell, clock: str, output: str) -> float:
    """The output's load: LOAD_INDEX of the clock-to-output grid's loads of a cell model (the shipped
    one when characterising; the file's own when playing it back: our grid starts where the shipped
    one does)."""
    for tg in model.pins[output].timing:
        if tg.related_pin == clock and tg.timing_type == "rising_edge":
            tab = tg.tables.get("cell_rise") or tg.tables.get("cell_fall")
            if tab and tab.index_2:
                return float(tab.index_2[LOAD_INDEX])
    raise CharacterizeError(f"{model.name}: no clock-to-output table of {output} gives its load")


KIND = Constraint()
