"""Pin capacitance windows (arcs.capacitance) against a closed form, and the random-chain
generator (check.chains) against what it promises: the same chains for a seed, sensitising side
states, max_capacitance honoured, and the same constants in the netlist and for OpenSTA.

The chains' figures themselves (OpenSTA against whole-path ngspice) are checked in the CI gate
(tests/test_release.py::test_random_chains_against_spice) on the release sample.
"""
from __future__ import annotations

import dataclasses

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.arcs import capacitance
from jaggedpin.arcs.combinational import T0
from jaggedpin.check import chains
from jaggedpin.model import Cell
from jaggedpin.model import function as fn
from jaggedpin.wave.measure import MeasureError
from test_chains import _cell as chain_cell

C_GATE, C_MILLER = 2e-15, 0.5e-15
RAMP = 100e-12


@pytest.fixture(scope="module")
def header():
    """The corner's header with the thresholds the closed form uses (50% delay, 20-80% slew)."""
    h = kit.header()
    return dataclasses.replace(h, input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
                               output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
                               slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
                               slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0)


def _waves(vdd: float, rising: bool):
    """A gate capacitance C_GATE to ground and C_MILLER to an output that swings the other way from
    T0+70 ps to T0+150 ps; the input ramps over RAMP from T0.  i = C_GATE dvin/dt + C_MILLER d(vin-vout)/dt."""
    t = np.arange(0, 400e-12, 0.01e-12)
    s = np.clip((t - T0) / RAMP, 0, 1)
    o = np.clip((t - T0 - 70e-12) / 80e-12, 0, 1)
    vin = vdd * (s if rising else 1 - s)
    vout = vdd * (1 - o if rising else o)
    i = C_GATE * np.gradient(vin, t) + C_MILLER * np.gradient(vin - vout, t)
    return t, vin, i


@pytest.mark.parametrize("rising", [True, False])
def test_windows_in_closed_form(header, rising):
    """Each window's |Q| / swing against the charge of the two capacitors, in closed form:
    ramp (to T0+100 ps: the output has moved 30/80 of its swing): C_GATE + 1.375 C_MILLER;
    out50 (to the output's 50% at T0+110 ps): C_GATE + 1.5 C_MILLER; settle (to T0+150 ps): + 2 C_MILLER;
    half (to the input's 50% at T0+50 ps, the output still): C_GATE + C_MILLER;
    slew (input 20% -> 80%, T0+20 -> T0+80 ps, the output moves 10/80): C_GATE + C_MILLER (0.6 + 0.125) / 0.6.
    Without the settled time (a transient halted at its last crossing) the same windows but settle."""
    vdd = header.vdd
    t, vin, i = _waves(vdd, rising)
    got = capacitance.window_capacitances(t, vin, i, vdd, rising, header, T0 + RAMP, T0 + 110e-12, T0 + 150e-12)
    want = {"ramp": C_GATE + 1.375 * C_MILLER, "out50": C_GATE + 1.5 * C_MILLER, "settle": C_GATE + 2 * C_MILLER,
            "half": C_GATE + C_MILLER, "slew": C_GATE + C_MILLER * 0.725 / 0.6}
    assert set(got) == set(capacitance.WINDOWS) | {capacitance.SETTLE_WINDOW}
    for w, c in want.items():
        assert got[w] == pytest.approx(c, rel=2e-3), w
    assert capacitance.WINDOW in capacitance.WINDOWS
    halted = capacitance.window_capacitances(t, vin, i, vdd, rising, header, T0 + RAMP, T0 + 110e-12)
    assert set(halted) == set(capacitance.WINDOWS)
    assert all(halted[w] == got[w] for w in capacitance.WINDOWS)


def test_window_with_no_input_swing_is_an_error(header):
    """A window in which the input does not move has no capacitance: an error naming it, no default."""
    t = np.linspace(0, 1e-9, 1000)
    v = np.zeros_like(t)
    with pytest.raises(MeasureError, match="crossing|moves"):
        capacitance.window_capacitances(t, v, v, header.vdd, True, header, T0 + RAMP, T0 + 110e-12, T0 + 150e-12)


# --- the chain generator, on synthetic cells ---------------------------------------------------

def _cell(name: str, function: str, inputs: list[str], cap: float, cmax: float) -> Cell:
    """test_chains's synthetic cell on a two-value index (1e-11, 1e-9 s)."""
    return chain_cell(name, function, inputs, cap, cmax, index_1=[1e-11, 1e-9])


@pytest.fixture(scope="module")
def cells():
    return [_cell("t__inv", "!A", ["A"], 2e-15, 20e-15), _cell("t__nand2", "!(A&B)", ["A", "B"], 3e-15, 12e-15),
            _cell("t__xnor2", "!(A^B)", ["A", "B"], 5e-15, 30e-15), _cell("t__big", "!A", ["A"], 11e-15, 100e-15)]


def test_chains_are_fixed_by_the_seed_and_sensitised(cells):
    """Same seed, same chains; another seed, others.  Every stage's side state sensitises its arc and
    its inversion is the function's; 5-8 stages; the total pin capacitance on each output within the
    driver's max_capacitance (the last stage's too); the chains over a limit left out by index, the
    kept and the left out together the seed's 12."""
    (a, left), (b, _), (c, _) = chains.generate(cells, 12, 3), chains.generate(cells, 12, 3), chains.generate(cells, 12, 4)
    assert sorted([x.index for x in a] + list(left)) == list(range(12))
    assert [x.describe() for x in a] == [x.describe() for x in b]
    assert [x.describe() for x in a] != [x.describe() for x in c]
    by = {m.name: m for m in cells}
    for ch in a:
        assert chains.STAGES[0] <= len(ch.stages) <= chains.STAGES[1]
        assert len(ch.loads) == len(ch.stages) and ch.loads[-1]
        for i, s in enumerate(ch.stages):
            f = by[s.cell].pins[s.output].function
            lo, hi = (fn.eval_function(f, {**s.side, s.pin: v}) for v in (0, 1))
            assert lo != hi and s.inverting == (hi < lo)
            load = sum(by[ld.cell].pins[ld.pin].capacitance for ld in ch.loads[i])
            if i + 1 < len(ch.stages):
                load += by[ch.stages[i + 1].cell].pins[ch.stages[i + 1].pin].capacitance
            assert load <= by[s.cell].pins[s.output].max_capacitance * (1 + 1e-12)


def test_verilog_holds_the_netlists_constants(cells):
    """The side inputs the netlist ties are the ports OpenSTA is told to hold, at the same values."""
    ch, _ = chains.generate(cells, 3, 1)
    text, zero, one = chains.verilog(ch, {m.name: m for m in cells})
    for c in ch:
        for s in c.stages:
            for p, v in s.side.items():
                port = f"c{c.index}_{s.name}_{p}"
                assert port in (one if v else zero) and f".{p}({port})" in text
        assert f"c{c.index}_n0" in text and f"c{c.index}_out" in text
