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
    return ([(0.0, v0)] + [(t0 + full * k / segments, v0 + (v1 - v0) * k / segments) for k in range(segments + 1)]
            + [(t0 + full + HOLD, v1)])


def pulse(v0: float, v1: float, t0: float, full0: float, t1: float, full1: float,
          segments: int) -> list[tuple[float, float]]:
    """Two edges: v0 -> v1 starting at t0 (0-100% in full0), back to v0 starting at t1 (in full1).
    The second edge must start after the first has ended."""
    if t1 < t0 + full0:
        raise ValueError(f"pulse: second edge at {t1:.4g} s starts before the first ends ({t0 + full0:.4g} s)")
    first = ramp(v0, v1, t0, full0, segments)[:-1]
    second = [(t1 + full1 * k / segments, v1 + (v0 - v1) * k / segments) for k in range(segments + 1)]
    if second[0][0] == first[-1][0]:
        second = second[1:]
    return first + second + [(t1 + full1 + HOLD, v0)]
