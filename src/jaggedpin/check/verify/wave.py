"""The verification stage's own waveform measurement: threshold crossings, delay, transition, a current's fall.

Written for this stage alone (the characterisation measures with jaggedpin.wave): a wrong crossing
rule there is not repeated here.  Every level is given in volts by the caller, from the header of the
Liberty file under test.  Crossings are found on the samples ngspice wrote, linearly interpolated
between the two that straddle the level; the edge an output makes is its last crossing in the
direction it moves (the level it settles at), the input ramp's its only one.
"""
from __future__ import annotations

import numpy as np

from ...errors import JaggedpinError


class WaveError(JaggedpinError):
    """A waveform does not cross a level it must (names the level and the time searched from)."""


def crossings(t, v, level: float, rising: bool) -> np.ndarray:
    """Every time v crosses `level` going up (rising) or down, interpolated linearly."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v > level
    k = np.nonzero(above[1:] != above[:-1])[0]
    k = k[above[k + 1] == rising]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


def last_crossing(t, v, level: float, rising: bool, after: float = 0.0) -> float:
    """The last crossing of `level` in the given direction at or after `after`."""
    c = crossings(t, v, level, rising)
    c = c[c >= after]
    if not len(c):
        raise WaveError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after:.4g} s "
                        f"(waveform {np.min(v):.4g}..{np.max(v):.4g} V up to {t[-1]:.4g} s)")
    return float(c[-1])


def delay(t, vin, vout, in_level: float, in_rising: bool, out_level: float, out_rising: bool,
          after: float = 0.0) -> float:
    """Output crossing minus input crossing, each at its own level (negative where the output leads)."""
    return (last_crossing(t, vout, out_level, out_rising, after)
            - last_crossing(t, vin, in_level, in_rising, after))


def transition(t, v, lo: float, hi: float, rising: bool, derate: float, after: float = 0.0) -> float:
    """Time between the slew levels of an edge (lo, hi in volts), divided by slew_derate_from_library
    as Liberty's transition is defined: the table value that a timer multiplies by the derate."""
    a = last_crossing(t, v, lo if rising else hi, rising, after)
    b = last_crossing(t, v, hi if rising else lo, rising, after)
    return (b - a) / derate


def fall_time(t, i, fraction: float, since: float) -> float:
    """When a current has fallen to `fraction` of its value at t = 0 for good (its last downward
    crossing of that level after `since`), the sign taken from the value at t = 0."""
    i = np.asarray(i, float)
    i0 = float(i[0])
    if i0 == 0.0:
        raise WaveError("a current that is zero at t = 0 cannot fall")
    return last_crossing(t, i / i0, fraction, False, since)


def steps_across(t, t_a: float, t_b: float) -> float:
    """How many of the largest time steps between t_a and t_b (those straddling them included) fit in
    |t_b - t_a|: the resolution of an edge."""
    t = np.asarray(t, float)
    lo, hi = min(t_a, t_b), max(t_a, t_b)
    i0 = max(int(np.searchsorted(t, lo)) - 1, 0)
    i1 = min(int(np.searchsorted(t, hi)), len(t) - 1)
    return (hi - lo) / float(np.diff(t[i0:i1 + 1]).max()) if i1 > i0 else 0.0
