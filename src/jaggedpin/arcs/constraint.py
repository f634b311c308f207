"""Setup and hold of a flip-flop's data pins: `setup_rising` and `hold_rising` groups on each data pin
(related_pin the clock), rise_constraint and fall_constraint over related_pin_transition (the clock's)
x constrained_pin_transition (the data's), on the corner's shipped constraint grid (GRID: its
midpoints added where REFINE says).  rise_constraint is the data pin's rising edge, fall_constraint
its falling one.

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

Each (group, data edge, clock slew, data slew) is a bisection on the offset (wave.search.Levels):
all points of a cell advance together, one ngspice session a round, each round halving every
bracket, from the search's ends (`ends`) down to RESOLUTION, at most ROUNDS rounds.  Each run gives
the push-out itself, so one run answers the table's criterion and the study's (STUDY_PCT, at the
shipped grid's points only: reports/constraints.md) at once.  The value written is the passing end
of the final bracket (at most RESOLUTION pessimistic).  The output the criterion watches is the
first output that follows the data pin (Q), loaded with LOAD_INDEX of its delay grid's loads.
"""
from __future__ import annotations

import dataclasses
import json
from dataclasses import dataclass, field

import numpy as np
import pandas as pd

from ..characterize.ports import CharacterizeError
from ..model import Cell, Table, TimingGroup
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
REFINE = True                # our grid: the shipped one with its midpoints (measured: module docstring)
# Our axis (`refine`), measured on dfxtp_1 rc against the +-5 ps playback (check.setup_hold): the shipped
# 3x3 grid misses by up to 10.9 ps; with every midpoint (5x5) by 14 ps (clock and data slews between 71
# and 500 ps); halving again below 500 ps and in the last interval (8 points: 10, 27, 71, 188, 500, 866,
# 1140, 1500 ps) by 5.5 ps, at 307 ps, inside 188-500 ps on either axis (dfxtp_1 and dfxtp_2, rc).  The
# second differences of those 8x8 tables put up to 10.7 ps of interpolation error in 188-500 ps and
# under 0.6 ps in 10-27 ps: our axis drops 27 ps and adds 307 and 658 ps (9 points)
GUESS_SPAN = (16e-12, 8e-12, 8e-12)  # s: a point's first bracket either side of the interpolation of the
#                              coarser grid's values, at depth 1, 2, 3 (measured on dfxtp_1 rc: the 3x3
#                              grid's interpolation misses its midpoints by up to 14 ps, the 5x5 grid's by
#                              up to 5.5 ps)
WIDEN, WIDEN_ROUNDS = 4, 3     # a guess that misses: its bracket GUESS_SPAN x 4, 16, 64, then the search's end
GROUPS = ("setup_rising", "hold_rising")
TABLE = {True: "rise_constraint", False: "fall_constraint"}


@dataclass
class ConstraintSpec:
    """One search: a group of a data pin, its data edge, the clock's and the data's slew (indexes on
    the grid), the offset of the run (s), and what the search found.  `arc` and `state` index the
    group and the data edge for the runner's bookkeeping."""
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
    depth: int             # 0: on the shipped grid (searched over the whole span); 1: on its midpoints; 2: the rest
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
        b = ctx.ff
        if not b.rising:
            raise CharacterizeError(f"{ctx.cell}: clocked on {b.clock}'s falling edge: setup_falling and "
                                    "hold_falling are not built yet")
        if ctx.shipped is None:
            raise CharacterizeError(f"{ctx.cell}: no shipped table gives the constraint grid at {ctx.lib} {ctx.corner}")
        specs, grids = [], {}
        for pin in b.data:
            grid = shipped_grid(ctx.shipped, pin, b.clock)
            slews = refine(grid[0]) if REFINE else list(grid[0])
            dslews = refine(grid[1]) if REFINE else list(grid[1])
            out = watched_output(b.next_value, ctx.ports.outputs, pin)
            load = clock_load(ctx.shipped, b.clock, out)
            for gi, group in enumerate(GROUPS):
                arc = len(grids)
                grids[arc] = {"group": group, "pin": pin, "related_pin": b.clock, "slews": slews,
                              "data_slews": dslews, "shipped": grid}
                for si, rising in enumerate((True, False)):
                    # setup: the rising edge brings 1 to be captured; hold: the rising edge comes late, 0 is captured
                    captured = int(rising) if group == "setup_rising" else int(not rising)
                    level = b.next_value(out, {pin: captured})
                    for i, cs in enumerate(slews):
                        for j, ds in enumerate(dslews):
                            depth = max(_depth(cs, grid[0]), _depth(ds, grid[1]))
                            specs.append(ConstraintSpec(arc, si, group, pin, b.clock, out, rising, captured, level,
                                                        i, j, cs, ds, load, depth, slews[0]))
        ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): {len(specs)} setup and hold searches")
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
                "found": json.dumps({f"{k:g}": v for k, v in s.found.items()}), "depth": s.depth}

    # --- the searches ------------------------------------------------------------------------

    def prepare(self, ctx, specs: list[ConstraintSpec], simulate, tolerate: bool = False) -> None:
        """Every search (`search`, PUSH_OUT_PCT only); each spec ends at the passing end of its bracket,
        with that run's measurement (`known`), which build checks passes."""
        search(ctx, specs, lambda batch, name: self.run_batch(ctx, batch, simulate, name), (PUSH_OUT_PCT,))
        for s in specs:
            s.offset = s.found[PUSH_OUT_PCT][0]
            s.result = s.measured.get(s.offset)

    def known(self, s: ConstraintSpec) -> dict | None:
        """The search's own measurement at the offset found (its passing end): the runner keeps it
        instead of running the point again (None: the sweep runs it)."""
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
        """setup_rising and hold_rising groups on each data pin: the passing end of each point's
        PUSH_OUT_PCT bracket, whose run at that offset (the search's own) must pass."""
        for arc, g in plan.info["grids"].items():
            sub = rows[rows.arc == arc]
            tables = {}
            for si, rising in enumerate((True, False)):
                part = sub[sub.state == si]
                values = np.full((len(g["slews"]), len(g["data_slews"])), np.nan)
                for r in part.itertuples():
                    if not np.isfinite(r.delay) or r.delay > r.reference * (1 + PUSH_OUT_PCT / 100) * (1 + 1e-9):
                        raise CharacterizeError(f"{cell.name} {g['group']} {g['pin']} {TABLE[rising]}: the run at the "
                                                f"value found ({r.offset:.4g} s) does not pass ({r.delay:.4g} s against "
                                                f"{r.reference:.4g} s)")
                    values[int(r.i_slew), int(r.i_load)] = r.offset
                if np.isnan(values).any():
                    raise CharacterizeError(f"{cell.name} {g['group']} {g['pin']} {TABLE[rising]}: points missing")
                tables[TABLE[rising]] = Table("constraint", list(g["slews"]), list(g["data_slews"]), values.tolist())
            cell.pins[g["pin"]].timing.append(TimingGroup(g["related_pin"], None, g["group"], tables=tables))


def ends(header, s: ConstraintSpec) -> tuple[float, float]:
    """(passing, failing) ends of a search: SPAN beyond half the data edge and half the clock edge
    either side of the clock's 50% crossing (the data settled SPAN before the clock edge starts, or
    starting SPAN after it ends: a slow clock edge latches anywhere along its ramp; measured at hd
    ss_n40C_1v44, whose grid reaches a 5 ns clock slew, dfxtp_1 and dfxtp_2 still captured data
    changing 0.71 ns after the clock's 50% crossing).  The passing end is the reference point."""
    half = ramp_for(header, s.data_slew, s.data_rising) / 2 + ramp_for(header, s.slew, True) / 2
    return half + SPAN, -(half + SPAN)


def search(ctx, specs: list[ConstraintSpec], runs, criteria=(PUSH_OUT_PCT,)) -> None:
    """The reference delay of every point, then its bisections for each criterion; runs(batch, name)
    runs a batch in one session and returns each run's measurement.  The shipped grid's points search
    their whole span (`ends`); the others (REFINE's midpoints) start from GUESS_SPAN either side of
    the value interpolated from the points found on the coarser grid, both ends run; where the two do not
    bracket the boundary, the side that missed is widened WIDEN times, WIDEN_ROUNDS times, then taken
    to the search's end (the passing end passes by definition).  Each spec's `found`: criterion ->
    [passing, failing] offsets; `measured`: offset -> its run's measurement."""
    for s in specs:
        s.window = max(WINDOW, 5e-9)
    end = {id(s): ends(ctx.header, s) for s in specs}
    # one reference per (group, data edge, clock slew): the data settled SPAN and more before the clock
    # edge, at the grid's largest data slew (the longest edge, so every point's data settles as early)
    firsts = {}
    for s in specs:
        key = (s.arc, s.state, s.slew)
        if key not in firsts or s.data_slew > firsts[key].data_slew:
            firsts[key] = s
    keys = list(firsts)
    ref = runs([dataclasses.replace(firsts[k], offset=end[id(firsts[k])][0]) for k in keys], "constraint_reference")
    bad = [firsts[k] for k, m in zip(keys, ref) if not np.isfinite(m["delay"])]
    if bad:
        raise CharacterizeError(f"{bad[0].label(ctx.cell)}: the output does not capture the data "
                                f"{end[id(bad[0])][0]:.3g} s from the clock edge ({len(bad)} reference points)")
    delay = {k: m["delay"] for k, m in zip(keys, ref)}
    levels = {}
    for s in specs:
        s.reference = delay[(s.arc, s.state, s.slew)]
        s.window = max(WINDOW, WINDOW_REFS * s.reference)
        # the shipped grid's points (depth 0: the figures against the kit's tables) by midpoints alone,
        # the same in every run; measured: with interpolation there, dfxtp_2 rc's setup rise figure was
        # 188.77%, 188.79% and 188.83% of its allowance in three fresh builds
        levels[id(s)] = Levels(criteria, *end[id(s)], RESOLUTION, interpolate=s.depth > 0)
        levels[id(s)].add(end[id(s)][0], 0.0)
        s.runs = int(firsts[(s.arc, s.state, s.slew)] is s)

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
    add([(s, end[id(s)][1]) for s in first], "constraint_fail_end")
    for s in first:
        if levels[id(s)].runs[-1][1] <= max(criteria):
            raise CharacterizeError(f"{s.label(ctx.cell)}: the output still captures at {end[id(s)][1]:.3g} s "
                                    "(no failing end)")
    bisect(first, "constraint")
    for depth in range(1, max(s.depth for s in specs) + 1):
        done = [s for s in specs if s.depth < depth]
        later = [s for s in specs if s.depth == depth]
        found = {(s.arc, s.state, s.slew, s.data_slew): levels[id(s)].bracket(PUSH_OUT_PCT)[0] for s in done}
        guess = {id(s): _neighbours(found, s) for s in later}
        span = GUESS_SPAN[min(depth, len(GUESS_SPAN)) - 1]
        add([(s, guess[id(s)] + d) for s in later for d in (-span, span)], f"constraint_guess{depth}")
        # a guess that missed: its bracket widened WIDEN times over, WIDEN_ROUNDS times, then to the end
        for w in range(1, WIDEN_ROUNDS + 2):
            reach = span * WIDEN ** w if w <= WIDEN_ROUNDS else np.inf
            todo = []
            for s in later:
                runs_s = levels[id(s)].runs[1:]          # the runs made (the first is the passing end, unrun)
                if all(f <= max(criteria) for _, f in runs_s):
                    todo.append((s, max(guess[id(s)] - reach, end[id(s)][1])))
                elif not any(f <= min(criteria) for _, f in runs_s) and reach < np.inf:
                    todo.append((s, min(guess[id(s)] + reach, end[id(s)][0])))
            if not todo:
                break
            add(todo, f"constraint_guess{depth}_wider{w}")
        bisect(later, f"constraint_depth{depth}")
    for s in specs:
        lv = levels[id(s)]
        lv.check_monotone(s.label(ctx.cell))
        s.found = {c: list(lv.bracket(c)) for c in lv.criteria}
    ctx.log(f"{ctx.cell} ({ctx.netlist_kind}): setup and hold: {sum(s.runs for s in specs)} runs, "
            f"{max(s.rounds for s in specs)} rounds")


def _neighbours(found: dict, s: ConstraintSpec) -> float:
    """The value at s's (clock slew, data slew) interpolated bilinearly from the shipped points found
    for its group and data edge (a midpoint lies between two of them on each axis it is off)."""
    pts = {(x, y): v for (a, st, x, y), v in found.items() if (a, st) == (s.arc, s.state)}
    xs, ys = sorted({x for x, _ in pts}), sorted({y for _, y in pts})
    i = max(0, min(int(np.searchsorted(xs, s.slew)) - 1, len(xs) - 2))
    j = max(0, min(int(np.searchsorted(ys, s.data_slew)) - 1, len(ys) - 2))
    u = (s.slew - xs[i]) / (xs[i + 1] - xs[i])
    w = (s.data_slew - ys[j]) / (ys[j + 1] - ys[j])
    return float((1 - u) * (1 - w) * pts[(xs[i], ys[j])] + u * (1 - w) * pts[(xs[i + 1], ys[j])]
                 + (1 - u) * w * pts[(xs[i], ys[j + 1])] + u * w * pts[(xs[i + 1], ys[j + 1])])


def _push(m: dict, reference: float) -> float:
    """Push-out in % of the reference delay (inf where the output did not capture or keep the level)."""
    return (m["delay"] / reference - 1) * 100 if np.isfinite(m["delay"]) else np.inf


def with_midpoints(axis, below: float = np.inf) -> list[float]:
    """The axis with the geometric midpoint added to each interval that ends at or below `below`."""
    a = list(axis)
    return sorted(a + [float(np.sqrt(x * y)) for x, y in zip(a[:-1], a[1:]) if y <= below])


def refine(axis) -> list[float]:
    """Our constraint axis (measured: GUESS_SPAN's comment): the shipped one with every interval's
    midpoint, then every interval of that halved but the first, then the interval just below the
    shipped axis's middle value halved once more: for the shipped 10, 500, 1500 ps, 10, 71, 188, 307,
    500, 658, 866, 1140, 1500 ps."""
    once = with_midpoints(axis)
    twice = sorted(once + [float(np.sqrt(x * y)) for x, y in zip(once[1:-1], once[2:])])
    middle = axis[len(axis) // 2]
    below = max(x for x in twice if x < middle)
    return sorted(twice + [float(np.sqrt(below * middle))])


def _depth(x: float, axis) -> int:
    """0 for a value of the shipped axis, 1 for one of its midpoints, 2 for one of theirs, 3 for the
    rest: a point's guess interpolates the values found at lower depths."""
    once = with_midpoints(axis)
    return 0 if _on(x, axis) else 1 if _on(x, once) else 2 if _on(x, with_midpoints(once)) else 3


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
