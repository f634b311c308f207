"""Measurements on waveforms: threshold crossings, delay, transition, charge.

Pure NumPy post-processing of ngspice waveforms (no `.measure`).  Thresholds are
fractions of the supply taken from the corner's Liberty header, never typed in.
"""
from __future__ import annotations

import numpy as np

from ..errors import JaggedpinError


class MeasureError(JaggedpinError):
    """A waveform does not show the edge a measurement looks for."""


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = -np.inf) -> np.ndarray:
    """Times of every crossing of `level` in the given direction at or after `after`, in order,
    linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v >= level if rising else v <= level
    # index i where sample i is before the level and sample i+1 is past it
    idx = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return tc[tc >= after]


def crossing(t: np.ndarray, v: np.ndarray, level: float, rising: bool, after: float = -np.inf, n: int = 1) -> float:
    """Time of the n-th (1 = first) crossing of `level` in the given direction at or after `after`."""
    if n < 1:
        raise ValueError(f"crossing number n={n}: counts from 1")
    tc = crossings(t, v, level, rising, after)
    if tc.size < n:
        what = "no" if tc.size == 0 else f"only {tc.size}"
        nth = "" if n == 1 else f" (wanted crossing {n})"
        raise MeasureError(f"{what} {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after:.4g} s{nth}")
    return float(tc[n - 1])


def delay(t, v_in, v_out, vdd: float, in_rising: bool, out_rising: bool,
          in_pct: float, out_pct: float, after: float = -np.inf) -> float:
    """Propagation delay between the input crossing at in_pct and the output crossing at out_pct
    (percent of vdd, the header's input/output_threshold_pct_rise/fall)."""
    t_in = crossing(t, v_in, vdd * in_pct / 100.0, in_rising, after)
    # the output may cross before the input does (fast cell, slow input): search it from `after`,
    # which the caller sets at the start of the input's edge
    t_out = crossing(t, v_out, vdd * out_pct / 100.0, out_rising, after)
    return t_out - t_in


def transition(t, v, vdd: float, rising: bool, lower_pct: float, upper_pct: float,
               derate: float, after: float = -np.inf) -> float:
    """Transition time between the slew thresholds, divided by slew_derate_from_library
    (Liberty: table value * slew_derate = time between the thresholds)."""
    lo, hi = vdd * lower_pct / 100.0, vdd * upper_pct / 100.0
    if rising:
        t_a = crossing(t, v, lo, True, after)
        t_b = crossing(t, v, hi, True, t_a)
    else:
        t_a = crossing(t, v, hi, False, after)
        t_b = crossing(t, v, lo, False, t_a)
    return (t_b - t_a) / derate


def charge(t, i, t_start: float, t_stop: float) -> float:
    """Charge (integral of current) over [t_start, t_stop], trapezoidal, end points interpolated."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
    if t_start < t[0] or t_stop > t[-1] or t_stop <= t_start:
        raise MeasureError(f"charge window [{t_start:.4g}, {t_stop:.4g}] s outside the waveform [{t[0]:.4g}, {t[-1]:.4g}] s")
    inner = (t > t_start) & (t < t_stop)
    tt = np.concatenate(([t_start], t[inner], [t_stop]))
    ii = np.concatenate(([np.interp(t_start, t, i)], i[inner], [np.interp(t_stop, t, i)]))
    return float(np.trapezoid(ii, tt))


def settled_time(t, v, final: float, tol: float, after: float = -np.inf) -> float:
    """Last time the waveform is farther than `tol` from `final` (after `after`); the waveform
    has settled from then on.  Raises if it has not settled by the end."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    off = (np.abs(v - final) > tol) & (t >= after)
    if off.size and off[-1]:
        raise MeasureError(f"waveform not settled to {final:.4g} V within {tol:.3g} V by {t[-1]:.4g} s")
    idx = np.flatnonzero(off)
    return float(t[idx[-1] + 1]) if idx.size else float(max(after, t[0]))
