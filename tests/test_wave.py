"""wave: crossings (n-th too), delay, transition, ramp time, charge, settling on synthetic waveforms;
stimuli (ramps, two-edge pulses); the bisection search.

References: analytic times of linear ramps and RC exponentials (closed form), exact
integrals of piecewise-linear currents, the Liberty definition of slew_derate_from_library
(table value * derate = time between the slew thresholds), and closed-form boundaries.
"""
from __future__ import annotations

import math

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.wave import measure, search, stimulus
from jaggedpin.wave.measure import MeasureError

RC = 1e-9
VDD = 1.8


@pytest.fixture(scope="module")
def exp_t():
    # fine sampling over 2 RC: linear interpolation error of an exponential ~ dt^2/(8 RC) (< 1e-13 rel)
    return np.linspace(0.0, 2 * RC, 4_000_001)


def test_crossing_linear_ramp_exact():
    """On a linear ramp interpolation is exact: v = 2 V/ns, level 0.7 V -> 0.35 ns; 1.3 V -> 0.65 ns."""
    t = np.array([0.0, 0.1e-9, 0.25e-9, 0.5e-9, 0.8e-9, 1.0e-9])   # uneven samples
    v = 2e9 * t
    assert measure.crossing(t, v, 0.7, True) == pytest.approx(0.35e-9, rel=1e-14)
    assert measure.crossing(t, v, 1.3, True) == pytest.approx(0.65e-9, rel=1e-14)
    vf = 2.0 - 2e9 * t
    assert measure.crossing(t, vf, 0.7, False) == pytest.approx(0.65e-9, rel=1e-14)


def test_crossing_exp_falling(exp_t):
    """v = VDD exp(-t/RC): 50 % at RC ln2, 80 % at RC ln1.25, 20 % at RC ln5 (so 80->20 is RC ln4)."""
    v = VDD * np.exp(-exp_t / RC)
    for frac, ref in ((0.5, RC * math.log(2)), (0.8, RC * math.log(1.25)), (0.2, RC * math.log(5))):
        assert measure.crossing(exp_t, v, frac * VDD, False) == pytest.approx(ref, rel=1e-12)
    tr = measure.transition(exp_t, v, VDD, False, 20, 80, 1.0)
    assert tr == pytest.approx(RC * math.log(4), rel=1e-12)


def test_crossing_exp_rising(exp_t):
    """v = VDD (1 - exp(-t/RC)): 50 % at RC ln2, 20 % at RC ln1.25, 80 % at RC ln5."""
    v = VDD * (1 - np.exp(-exp_t / RC))
    assert measure.crossing(exp_t, v, 0.5 * VDD, True) == pytest.approx(RC * math.log(2), rel=1e-12)
    assert measure.crossing(exp_t, v, 0.2 * VDD, True) == pytest.approx(RC * math.log(1.25), rel=1e-12)
    assert measure.transition(exp_t, v, VDD, True, 20, 80, 1.0) == pytest.approx(RC * math.log(4), rel=1e-12)


def _triangle():
    # 0 -> 1 V at t=1, back to 0 at t=2, up to 1 at t=3 (two rising crossings, one falling)
    t = np.linspace(0.0, 3.0, 301)
    v = np.interp(t, [0, 1, 2, 3], [0, 1, 0, 1])
    return t, v


def test_crossing_direction():
    """Rising 0.5 crossings at 0.5 and 2.5; falling at 1.5 (the triangle's slopes)."""
    t, v = _triangle()
    assert measure.crossing(t, v, 0.5, True) == pytest.approx(0.5, abs=1e-12)
    assert measure.crossing(t, v, 0.5, False) == pytest.approx(1.5, abs=1e-12)


def test_crossing_after():
    """`after` skips the earlier edge: the rising crossing after t=1 is at 2.5."""
    t, v = _triangle()
    assert measure.crossing(t, v, 0.5, True, after=1.0) == pytest.approx(2.5, abs=1e-12)
    assert measure.crossing(t, v, 0.5, True, after=0.5) == pytest.approx(0.5, abs=1e-12)
    with pytest.raises(MeasureError):
        measure.crossing(t, v, 0.5, False, after=1.6)


def test_crossing_after_mid_interval():
    """Coarse samples at 0, 1, 2, 3 of the triangle; rising 0.5-crossings are at 0.5 and 2.5 (the triangle's slopes).
    With after=0.8 the first crossing at or after 0.8 is 2.5."""
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossing(t, v, 0.5, True, after=0.8) == pytest.approx(2.5)


def test_crossing_none():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="rising"):
        measure.crossing(t, 0.3 * t, 0.9, True)
    with pytest.raises(MeasureError, match="falling"):
        measure.crossing(t, 0.3 * t, 0.1, False)


def test_delay_linear():
    """Input ramp 0->1.8 V over [1, 2] ns (50 % at 1.5 ns); output falls 1.8->0 over [1.6, 2.2] ns
    (50 % at 1.9 ns): delay 1.9 - 1.5 = 0.4 ns."""
    t = np.linspace(0, 4e-9, 4001)
    vin = np.interp(t, [0, 1e-9, 2e-9, 4e-9], [0, 0, VDD, VDD])
    vout = np.interp(t, [0, 1.6e-9, 2.2e-9, 4e-9], [VDD, VDD, 0, 0])
    assert measure.delay(t, vin, vout, VDD, True, False, 50, 50) == pytest.approx(0.4e-9, rel=1e-9)
    # negative delay (output crosses before input) is kept, not clipped: output 50 % at 1.3 ns
    vout2 = np.interp(t, [0, 1.0e-9, 1.6e-9, 4e-9], [VDD, VDD, 0, 0])
    assert measure.delay(t, vin, vout2, VDD, True, False, 50, 50) == pytest.approx(-0.2e-9, rel=1e-9)


def test_delay_after_second_edge():
    """Two identical input pulses at 1 ns and 5 ns; output (inverted) lags each by 0.3 ns.
    delay(after=4 ns) must be 0.3 ns (the lag), not 0.3 - 4 ns."""
    t = np.linspace(0, 8e-9, 8001)
    vin = np.interp(t, [0, 1e-9, 1.2e-9, 3e-9, 3.2e-9, 5e-9, 5.2e-9, 7e-9, 7.2e-9, 8e-9],
                    [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    vout = VDD - np.interp(t - 0.3e-9, t, vin, left=0.0)
    assert measure.delay(t, vin, vout, VDD, True, False, 50, 50, after=4e-9) == pytest.approx(0.3e-9, rel=1e-6)


def test_transition_derate():
    """Linear 0->VDD ramp over T = 1 ns: 20-80 % is 0.6 ns apart; with slew_derate 0.6 the Liberty value
    is 0.6/0.6 = 1 ns, with derate 1.0 it is 0.6 ns (Liberty definition)."""
    T = 1e-9
    t = np.linspace(0, 3e-9, 301)
    v = np.interp(t, [0, 1e-9, 1e-9 + T, 3e-9], [0, 0, VDD, VDD])
    assert measure.transition(t, v, VDD, True, 20, 80, 0.6) == pytest.approx(1e-9, rel=1e-12)
    assert measure.transition(t, v, VDD, True, 20, 80, 1.0) == pytest.approx(0.6e-9, rel=1e-12)
    assert measure.transition(t, v, VDD, True, 10, 90, 1.0) == pytest.approx(0.8e-9, rel=1e-12)
    vf = VDD - v
    assert measure.transition(t, vf, VDD, False, 20, 80, 0.6) == pytest.approx(1e-9, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.transition(t, v, VDD, False, 20, 80, 1.0)


def test_ramp_time():
    """Full-swing ramp of a Liberty slew: slew*derate/(span): 0.1 ns at 20-80 -> 0.1/0.6 ns;
    with derate 0.6 -> 0.1 ns; 10-90 derate 1 -> 0.125 ns.  And it round-trips through transition."""
    assert stimulus.ramp_time(0.1e-9, 20, 80, 1.0) == pytest.approx(0.1e-9 / 0.6, rel=1e-14)
    assert stimulus.ramp_time(0.1e-9, 20, 80, 0.6) == pytest.approx(0.1e-9, rel=1e-14)
    assert stimulus.ramp_time(0.1e-9, 10, 90, 1.0) == pytest.approx(0.125e-9, rel=1e-14)
    for derate in (1.0, 0.6):
        ramp = stimulus.ramp_time(0.37e-9, 20, 80, derate)
        t = np.linspace(0, 2e-9, 20001)
        v = np.interp(t, [0, 0.2e-9, 0.2e-9 + ramp, 2e-9], [0, 0, VDD, VDD])
        assert measure.transition(t, v, VDD, True, 20, 80, derate) == pytest.approx(0.37e-9, rel=1e-9)


def test_charge_constant():
    """1 mA for [0.23, 0.77] ns (window ends between samples) -> 0.54 pC."""
    t = np.linspace(0, 1e-9, 11)
    i = np.full_like(t, 1e-3)
    assert measure.charge(t, i, 0.23e-9, 0.77e-9) == pytest.approx(0.54e-12, rel=1e-12)


def test_charge_triangle():
    """Triangle current 0 -> 2 mA at 1 ns -> 0 at 2 ns, window [0.55, 1.45] ns.
    Exact: total 2 pC minus two corner triangles of 0.5*0.55ns*1.1mA each = 2 - 0.605 = 1.395 pC."""
    t = np.linspace(0, 2e-9, 21)   # 0.1 ns samples; window ends at mid-sample
    i = np.interp(t, [0, 1e-9, 2e-9], [0, 2e-3, 0])
    q = measure.charge(t, i, 0.55e-9, 1.45e-9)
    assert q == pytest.approx(1.395e-12, rel=1e-12)
    # sign follows the current
    assert measure.charge(t, -i, 0.55e-9, 1.45e-9) == pytest.approx(-1.395e-12, rel=1e-12)


def test_charge_window_checks():
    t = np.linspace(0, 1e-9, 11)
    i = np.ones_like(t)
    for a, b in ((-1e-10, 0.5e-9), (0.2e-9, 1.1e-9), (0.5e-9, 0.5e-9), (0.6e-9, 0.5e-9)):
        with pytest.raises(MeasureError):
            measure.charge(t, i, a, b)


def test_settled_time():
    """v = 1 - exp(-t/RC) sampled at RC/100: within tol=0.01 of 1 once t >= RC ln100 = 4.605 RC;
    settled_time is the first sample from which it stays within: ceil(460.517)/100 RC = 4.61 RC."""
    t = np.arange(0, 1001) * RC / 100
    v = 1 - np.exp(-t / RC)
    assert measure.settled_time(t, v, 1.0, 0.01) == pytest.approx(4.61 * RC, rel=1e-12)
    # a waveform that never leaves the band settles at `after` (or the first sample)
    assert measure.settled_time(t, np.ones_like(t), 1.0, 0.01, after=2e-9) == pytest.approx(2e-9)
    assert measure.settled_time(t, np.ones_like(t), 1.0, 0.01) == 0.0
    # a glitch after settling moves the settled time past the glitch
    vg = v.copy()
    vg[700] = 0.5
    assert measure.settled_time(t, vg, 1.0, 0.01) == pytest.approx(7.01 * RC, rel=1e-12)
    with pytest.raises(MeasureError):
        measure.settled_time(t[:300], v[:300], 1.0, 0.01)


# --- n-th crossing -----------------------------------------------------------------------

def test_nth_crossing_of_a_sine():
    """sin(2 pi t) crosses 0.5 rising at t = 1/12 + k (sin(pi/6) = 0.5); n counts from 1, after `after`."""
    t = np.linspace(0, 3, 300001)
    v = np.sin(2 * np.pi * t)
    for n in (1, 2, 3):
        assert measure.crossing(t, v, 0.5, True, n=n) == pytest.approx(1 / 12 + (n - 1), abs=1e-6)
    assert measure.crossing(t, v, 0.5, False, n=2) == pytest.approx(5 / 12 + 1, abs=1e-6)
    assert measure.crossing(t, v, 0.5, True, after=0.5, n=1) == pytest.approx(1 + 1 / 12, abs=1e-6)
    assert len(measure.crossings(t, v, 0.5, True)) == 3


def test_nth_crossing_missing_names_the_count():
    t = np.linspace(0, 1, 101)
    v = np.sin(2 * np.pi * t)
    with pytest.raises(MeasureError, match="only 1 rising crossing.*wanted crossing 2"):
        measure.crossing(t, v, 0.5, True, n=2)
    with pytest.raises(ValueError):
        measure.crossing(t, v, 0.5, True, n=0)


# --- stimuli -------------------------------------------------------------------------------

def test_ramp_points_and_measured_transition():
    """A ramp written in 25 segments: breakpoints every full/25, level held after; its 20-80% time
    divided by the derate is the slew it was made for (the header's thresholds, tt)."""
    h = kit.header()
    full = stimulus.ramp_for(h, 0.2e-9, True)
    pts = stimulus.ramp(0.0, h.vdd, 20e-12, full, 25)
    assert pts[0] == (0.0, 0.0) and pts[-1] == (20e-12 + full + stimulus.HOLD, h.vdd)
    assert len(pts) == 28
    t, v = zip(*pts)
    tt = np.linspace(0, 1e-9, 100001)
    vv = np.interp(tt, t, v)
    lo, hi = stimulus.slew_pcts(h, True)
    assert measure.transition(tt, vv, h.vdd, True, lo, hi, h.slew_derate_from_library) == pytest.approx(0.2e-9, rel=1e-4)
    assert stimulus.edge_time(h, 0.2e-9, True) == pytest.approx(full, rel=1e-12)


def test_pulse_two_edges():
    """Rise at 1 ns over 0.1 ns, fall at 3 ns over 0.2 ns: 50% crossings at 1.05 and 3.1 ns."""
    pts = stimulus.pulse(0.0, 1.8, 1e-9, 0.1e-9, 3e-9, 0.2e-9, 10)
    t, v = zip(*pts)
    assert list(t) == sorted(t)
    tt = np.linspace(0, 5e-9, 500001)
    vv = np.interp(tt, t, v)
    assert measure.crossing(tt, vv, 0.9, True) == pytest.approx(1.05e-9, rel=1e-6)
    assert measure.crossing(tt, vv, 0.9, False) == pytest.approx(3.1e-9, rel=1e-6)
    with pytest.raises(ValueError):
        stimulus.pulse(0.0, 1.8, 1e-9, 0.1e-9, 1.05e-9, 0.1e-9, 10)


# --- bisection ------------------------------------------------------------------------------

@pytest.mark.parametrize("per_round", [1, 3])
def test_bisect_finds_a_known_boundary(per_round):
    """Pass for x >= 0.123456 (a setup-like test, passing at the large end): the boundary to 1e-6."""
    calls = []

    def test(xs):
        calls.append(len(xs))
        return [x >= 0.123456 for x in xs]
    b = search.bisect(test, passing=1.0, failing=0.0, tolerance=1e-6, per_round=per_round)
    assert b.failing < 0.123456 <= b.passing
    assert abs(b.passing - b.failing) <= 1e-6
    assert b.value == pytest.approx(0.123456, abs=1e-6)
    # plain bisection halves the bracket each round: ceil(log2(1/1e-6)) = 20 rounds after the two ends
    if per_round == 1:
        assert len(calls) == 1 + 20


def test_bisect_refuses_a_bracket_without_boundary_and_non_monotone():
    with pytest.raises(search.SearchError, match="no boundary"):
        search.bisect(lambda xs: [True for _ in xs], 1.0, 0.0, 1e-3)
    with pytest.raises(search.SearchError, match="non-monotone"):
        search.bisect(lambda xs: [x > 0.9 or 0.4 < x < 0.6 for x in xs], 1.0, 0.0, 1e-3, per_round=3)
