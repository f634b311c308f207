"""The playback's own runs of a flip-flop's edge groups (rising_edge / falling_edge, clock -> output):
a clock train in one transient, data toggled every cycle, the output measured on two acting edges
and watched on every other edge.  The edge sequence is its own, read from the file under test (its
ff group and its timing_type), not the clock_to_output kind's preload scheme; the rest is shared
with the characterisation, so this is not an independent simulation: the deck template (sim.deck),
the ramp and PWL helpers (wave.stimulus), the crossing and transition code (wave.measure) and the
runner (characterize.runner.run, which drives KIND as it drives the arcs' kinds).

One transient per (group, off-grid slew, off-grid load); every clock edge at that slew, the load on
the group's output (the other outputs unloaded).  With `acting` the edge the file's timing_type
names and `other` the clock's opposite edge:

    clock   _/~~~~~~~~~~~~~~\\___________/~~~~~~~~~~~~~~\\___________/~~~~~~~~~~~~~~\\_________
            A1              O1          A2              O2          A3              O3
    data    ==lo====X====hi======================X====lo======================X====hi=========
                    D1                           D2                           D3
    output  (stores lo)                   rises at A2                   falls at A3

(drawn for rising_edge; for falling_edge the clock starts high.)  lo and hi are data states that the
ff group (next_state, then the output's function of IQ/IQ_N) says leave the output low and high after
an acting edge.  A1 stores lo (the DC point of a storage loop is undefined, so nothing is measured
on it); the data change GAP after each acting edge, settled GAP before the other edge and GAP + the
clock ramp + GAP before the next acting edge; A2 is the clock's 2nd crossing in the acting direction
(wave.measure.crossing n=2), A3 its 3rd.  At each other edge the data differ from what the output
holds, so an output that moves there (an edge type the file has wrong) is seen.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import JaggedpinError
from ..model import Cell
from ..model import function as fn
from ..model.lookup import interpolate
from ..sim import deck
from ..wave import measure
from ..wave.stimulus import edge_time, edges, flat, input_pct, output_pct, ramp_for, slew_pcts

T0 = 50e-12          # s: the first clock edge starts; the cell sits at its DC point before
# s between one event's end and the next event's start, at least: far past a flop's setup and hold
# (hundreds of ps at tt) and its clock-to-output delay, so every edge sees data long settled
GAP_MIN = 2e-9
GAP_EDGES = 3.0      # and at least this many times the file's (delay + 0-100% output edge) at the point
LEVEL = 0.1          # a level within this part of vdd of a rail is that rail's logic level
SETTLE = 0.01        # an output measured on an edge has settled within this part of vdd by the next event
# steps across a measured output edge (0-100% time over the largest step between its slew thresholds):
# below 12 the transition is off by more than 0.6% (measured on fa_1 rc, arcs/combinational.py)
EDGE_STEPS = 12
FINE_STEPS = 25      # a rerun bounds the step to the output edge / this
TAIL_STEPS = 200     # the first run's maximum step: the window / this (ngspice's error control does the rest)
ACTS = {"rising_edge": True, "falling_edge": False}   # timing_type -> the clock edge it names (rising?)
MEASURED = (2, 3)    # the acting edges measured (1 stores lo); A2 takes the output up, A3 down


class ClockPlaybackError(JaggedpinError):
    """A flop's edge group cannot be played back (no ff group, a clock that is not its related pin)."""


def clock_pin(model: Cell) -> str:
    """The one input pin the ff group's clocked_on names."""
    ff = model.ff
    if ff is None:
        raise ClockPlaybackError(f"{model.name}: no ff group ({model.sequential or 'not sequential'})")
    try:
        return fn.ff_clock(ff.clocked_on, model.pins)
    except fn.FunctionError as e:
        raise ClockPlaybackError(f"{model.name}: {e}") from None


def after_edge(model: Cell, output: str, data: dict) -> int:
    """The output's level after an acting clock edge with the data inputs at `data` (the ff group's
    next_state, then the output's function of the state variables)."""
    func = model.pins[output].function
    if func is None:
        raise ClockPlaybackError(f"{model.name} {output}: no function")
    return fn.after_edge(model.ff, func, data)


def toggle_pair(model: Cell, output: str, data_pins: list[str]) -> tuple[dict, dict]:
    """Data states (lo, hi) after which the output is low and high: the pair differing in the fewest
    pins, first in counting order."""
    pair = fn.toggle_pair(lambda s: after_edge(model, output, s), data_pins)
    if pair is None:
        raise ClockPlaybackError(f"{model.name} {output}: the ff group leaves it at one level after every edge")
    return pair


@dataclass
class ClockPoint:
    """One transient: an edge group of the file at one off-grid (slew, load)."""
    group: int
    pin: str
    related_pin: str
    timing_type: str
    i_slew: int
    i_load: int
    slew: float
    load: float
    lo: dict
    hi: dict
    data_slew: float       # the data pins' transition (the file's smallest slew: the data move, nothing more)
    gap: float
    tmax: float

    @property
    def acting_rising(self) -> bool:
        return ACTS[self.timing_type]

    def label(self, cell: str) -> str:
        return (f"{cell} playback {self.related_pin}->{self.pin} {self.timing_type} clock slew {self.slew:.4g} s "
                f"load {self.load:.4g} F")


@dataclass
class Schedule:
    """Start times (s) of the clock's acting (A1..A3) and other (O1..O3) edges and the data's (D1..D3)."""
    acting: list[float]
    other: list[float]
    data: list[float]
    ramp: float           # 0-100% of the acting edges
    back: float           # of the other edges
    data_ramp: float
    tstop: float


def schedule(header, p: ClockPoint) -> Schedule:
    r = ramp_for(header, p.slew, p.acting_rising)
    r_back = ramp_for(header, p.slew, not p.acting_rising)
    rd = ramp_for(header, p.data_slew, True)
    acting, other, data, t = [], [], [], T0
    for _ in range(3):
        acting.append(t)
        t += r + p.gap
        data.append(t)
        t += rd + p.gap
        other.append(t)
        t += r_back + p.gap
    return Schedule(acting, other, data, r, r_back, rd, t)


def first_gap(header, tables: dict, slew: float, load: float) -> tuple[float, float]:
    """(gap, maximum step) of a point's first run from the file's own delay and transition there."""
    delay = max([interpolate(t.index_1, t.index_2, t.values, slew, load)
                 for k, t in tables.items() if k in ("cell_rise", "cell_fall")] + [0.0])
    edge = max([edge_time(header, interpolate(t.index_1, t.index_2, t.values, slew, load), k.startswith("rise"))
                for k, t in tables.items() if k in ("rise_transition", "fall_transition")] + [0.0])
    gap = max(GAP_MIN, GAP_EDGES * (delay + edge))
    return gap, gap / TAIL_STEPS


def _level(v: float, vdd: float) -> int | None:
    return 1 if v >= (1 - LEVEL) * vdd else 0 if v <= LEVEL * vdd else None


def _steps_across(header, t, v, rising: bool, edge: float, after: float) -> float:
    """The edge's 0-100% time over the largest step between its slew-threshold crossings."""
    lo, hi = slew_pcts(header, rising)
    first, second = (lo, hi) if rising else (hi, lo)
    vdd = header.vdd
    t_a = measure.crossing(t, v, vdd * first / 100, rising, after)
    t_b = measure.crossing(t, v, vdd * second / 100, rising, t_a)
    i0 = max(int(np.searchsorted(t, t_a)) - 1, 0)
    i1 = min(int(np.searchsorted(t, t_b)), len(t) - 1)
    return edge / float(np.diff(t[i0:i1 + 1]).max())


class ClockPlayback:
    """A kind-like object (arcs/base.py's protocol, as characterize.runner.run drives it): stimulus and
    measurement of ClockPoints; what it measures is judged by check.playback."""
    name = "clock_playback"
    on = ()

    def prepare(self, ctx, specs, simulate, tolerate: bool = False) -> None:
        """Nothing to probe: each point's windows come from the file's own values (first_gap)."""

    def stimulus(self, ctx, p: ClockPoint) -> deck.Point:
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        s = schedule(header, p)
        on, off = (vdd, 0.0) if p.acting_rising else (0.0, vdd)
        clock = [e for k in range(3) for e in ((s.acting[k], s.ramp, on), (s.other[k], s.back, off))]
        pwl = {p.related_pin: edges(off, clock)}
        sequence = (p.hi, p.lo, p.hi)          # the data after D1, D2, D3 (lo before D1)
        for pin in p.lo:
            level, steps = p.lo[pin], []
            for t_d, state in zip(s.data, sequence):
                if state[pin] != level:
                    steps.append((t_d, s.data_ramp, vdd * state[pin]))
                    level = state[pin]
            pwl[pin] = edges(vdd * p.lo[pin], steps) if steps else flat(vdd * p.lo[pin])
        loads = {o: 0.0 for o in cp.outputs}
        loads[p.pin] = p.load
        ins, outs = cp.inputs, cp.outputs
        save = [f"v({deck.node(p.related_pin, ins, outs)})", f"v({deck.node(p.pin, ins, outs)})"]
        return deck.Point(p.label(ctx.cell), pwl, loads, "tran", s.tstop, p.tmax, save)

    def measure(self, ctx, p: ClockPoint, plot) -> dict:
        """On A2 and A3: whether the output left the level it held for the one the ff group says, and if
        so its delay (from the clock's n-th acting crossing) and transition.  On O1..O3: whether it
        crossed its threshold.  A level off both rails where one is expected raises (a longer window)."""
        header, cp = ctx.header, ctx.ports
        vdd = header.vdd
        s = schedule(header, p)
        t = np.asarray(plot["time"], float)
        clk = plot[f"v({deck.node(p.related_pin, cp.inputs, cp.outputs)})"]
        v = plot[f"v({deck.node(p.pin, cp.inputs, cp.outputs)})"]
        at = lambda x: float(np.interp(x, t, v))    # noqa: E731
        clock_edge = "rising" if p.acting_rising else "falling"
        out = {}
        steps = []
        for n in MEASURED:
            rising = n == MEASURED[0]                      # lo was stored before A2, hi before A3
            key = "rise" if rising else "fall"
            start, end = s.acting[n - 1], s.data[n - 1]
            before, after = at(start), at(end)
            was, now = _level(before, vdd), _level(after, vdd)
            if was is None:
                raise measure.MeasureError(f"output at {before:.3f} V when acting edge {n} starts ({start:.4g} s): "
                                           f"not at a rail")
            if was != (0 if rising else 1):
                out[f"why_{key}"] = (f"the output is already {'high' if was else 'low'} ({before:.3f} V) when clock "
                                     f"{clock_edge} edge {n} starts")
                continue
            if now is None or (now != was and abs(after - vdd * now) > SETTLE * vdd):
                raise measure.MeasureError(f"output at {after:.3f} V {end - start:.4g} s after acting edge {n}: "
                                           f"not settled")
            if now == was:
                out[f"why_{key}"] = (f"the output stays {'high' if was else 'low'} ({after:.3f} V) {end - start:.3g} s "
                                     f"after clock {clock_edge} edge {n}")
                continue
            t_in = measure.crossing(t, clk, vdd * input_pct(header, p.acting_rising) / 100, p.acting_rising, 0.0, n=n)
            t_out = measure.crossing(t, v, vdd * output_pct(header, rising) / 100, rising, start)
            lo, hi = slew_pcts(header, rising)
            tr = measure.transition(t, v, vdd, rising, lo, hi, header.slew_derate_from_library, after=start)
            out[f"delay_{key}"], out[f"transition_{key}"] = t_out - t_in, tr
            steps.append(_steps_across(header, t, v, rising, edge_time(header, tr, rising), start))
            out[f"edge_{key}"] = edge_time(header, tr, rising)
        for k, t_other in enumerate(s.other):
            stop = s.acting[k + 1] if k + 1 < len(s.acting) else s.tstop
            for rising in (True, False):
                c = measure.crossings(t, v, vdd * output_pct(header, rising) / 100, rising, t_other)
                if np.any(c < stop):
                    out[f"other_{'rise' if rising else 'fall'}"] = True
        out["edge_steps"] = min(steps) if steps else np.nan
        out["step_ok"] = not steps or min(steps) >= EDGE_STEPS
        return out

    def retry(self, ctx, p: ClockPoint, m: dict | None, error: Exception | None) -> str | None:
        if error is not None:          # not settled, or no edge: longer windows
            p.gap *= 4
            return str(error)
        if not m.pop("step_ok"):       # too few steps across a measured output edge: bound the step
            edge = min(m[k] for k in ("edge_rise", "edge_fall") if k in m)
            why = f"{m['edge_steps']:.1f} steps across an output edge of {edge:.3g} s (maximum step {p.tmax:.3g} s)"
            p.tmax = edge / FINE_STEPS
            return why
        return None

    def describe(self, p: ClockPoint) -> dict:
        return {"group": p.group, "pin": p.pin, "related_pin": p.related_pin, "timing_type": p.timing_type,
                "i_slew": p.i_slew, "i_load": p.i_load, "slew": p.slew, "load": p.load, "gap": p.gap, "tmax": p.tmax}


KIND = ClockPlayback()
