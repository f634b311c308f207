"""Stimuli as PWL points, and the header's thresholds they are measured by.

A Liberty transition (input_net_transition) is the time between the slew thresholds divided by
slew_derate_from_library; a linear ramp's full 0-100% time follows from it.  All thresholds
are the header's, never typed in.
"""
from __future__ import annotations

from ..model import Header

HOLD = 1.0   # s: a PWL's last point this long after its last edge, so the source holds its level


def slew_pcts(header: Header, rising: bool) -> tuple[float, float]:
    """(lower, upper) slew thresholds in percent of the supply for an edge."""
    if rising:
        return header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise
    return header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall


def input_pct(header: Header, rising: bool) -> float:
    return header.input_threshold_pct_rise if rising else header.input_threshold_pct_fall


def output_pct(header: Header, rising: bool) -> float:
    return header.output_threshold_pct_rise if rising else header.output_threshold_pct_fall


def ramp_time(slew: float, lower_pct: float, upper_pct: float, derate: float) -> float:
    """Full 0-100% time of a linear ramp whose Liberty transition (input_net_transition) is `slew`."""
    return slew * derate / ((upper_pct - lower_pct) / 100.0)


def ramp_for(header: Header, slew: float, rising: bool) -> float:
    """0-100% time of a linear ramp with the Liberty transition `slew` under the header's thresholds."""
    return ramp_time(slew, *slew_pcts(header, rising), header.slew_derate_from_library)


def edge_time(header: Header, transition: float, rising: bool) -> float:
    """Full 0-100% time of an edge whose Liberty transition is `transition` (linear extrapolation)."""
    lo, hi = slew_pcts(header, rising)
    return transition * header.slew_derate_from_library * 100.0 / (hi - lo)


def flat(v: float) -> list[tuple[float, float]]:
    """A constant source."""
    return [(0.0, v), (1.0, v)]


def ramp(v0: float, v1: float, t0: float, full: float, segments: int) -> list[tuple[float, float]]:
    """Level v0 until t0, a linear ramp to v1 over `full` seconds written as `segments` equal
    pieces (each end a breakpoint, so the simulator's step follows the ramp), then v1."""
    return edges(v0, [(t0, full, v1)], segments)


def edges(v0: float, steps: list[tuple[float, float, float]], segments: int = 1) -> list[tuple[float, float]]:
    """Level v0, then per (t_start, full, v) an edge from the level before it to v, starting at
    t_start and taking `full` seconds (written as `segments` equal pieces), each edge after the one
    before it has ended; the last level holds."""
    pts, level, t_end = [(0.0, v0)], v0, 0.0
    for k, (t0, full, v) in enumerate(steps):
        if k and t0 < t_end:
            raise ValueError(f"edge {k + 1} at {t0:.4g} s starts before edge {k} ends ({t_end:.4g} s)")
        seg = [(t0 + full * i / segments, level + (v - level) * i / segments) for i in range(segments + 1)]
        pts += seg[1:] if seg[0][0] == pts[-1][0] else seg
        level, t_end = v, t0 + full
    return pts + [(t_end + HOLD, level)]


def pulse(v0: float, v1: float, t0: float, full0: float, t1: float, full1: float,
          segments: int) -> list[tuple[float, float]]:
    """Two edges: v0 -> v1 starting at t0 (0-100% in full0), back to v0 starting at t1 (in full1).
    The second edge must start after the first has ended."""
    if t1 < t0 + full0:
        raise ValueError(f"pulse: second edge at {t1:.4g} s starts before the first ends ({t0 + full0:.4g} s)")
    return edges(v0, [(t0, full0, v1), (t1, full1, v0)], segments)
