"""The random-chain generator (check.chains.generate) against what a seed promises: chain k of a seed is
one topology whatever the models measure (pin capacitances, index values), a chain over a driver's
max_capacitance is left out and named while the others keep their indices; and the whole-path runs
(run_spice) each in a folder of its own.  Synthetic cells, no ngspice, no build.

References: the chains drawn from the same cells with generous limits (nothing left out), and the total
pin capacitance on a stage output summed here from the models, not by the generator.
"""
from __future__ import annotations

import dataclasses

import pytest

from jaggedpin.check import chains
from jaggedpin.model import Cell, PgPin, Pin, Table, TimingGroup
from jaggedpin.model import function as fn

SEED, N = 11, 10
GENEROUS = 1e-12          # F: a max_capacitance no drawn stage output comes near
INDEX_1 = [1e-11, 3e-11, 1e-10, 3e-10, 1e-9]


def _cell(name: str, function: str, inputs: list[str], cap: float, cmax: float, index_1=INDEX_1) -> Cell:
    """A cell with one default group per (pin, sense) from its function's truth table."""
    tab = Table("delay", list(index_1), [1e-15, 1e-13], [[1e-11, 2e-11]] * len(index_1))
    table = {fn.state_key(s, inputs): fn.eval_function(function, s) for s in fn.states(inputs)}
    groups = [TimingGroup(a.related_pin, a.timing_sense, "combinational", None, None,
                          {"cell_rise": tab, "cell_fall": tab, "rise_transition": tab, "fall_transition": tab},
                          side_states=a.side_states)
              for a in fn.arcs_from_table(inputs, "Y", table)]
    pins = {p: Pin(p, "input", capacitance=cap, rise_capacitance=cap, fall_capacitance=cap) for p in inputs}
    pins["Y"] = Pin("Y", "output", function, max_capacitance=cmax, timing=groups)
    return Cell(name, 1.0, {"VPWR": PgPin("primary_power", "VPWR"), "VGND": PgPin("primary_ground", "VGND")}, pins)


def _cells(scale: float = 1.0, cmax: dict | None = None, index_scale: float = 1.0) -> list[Cell]:
    """Four cells; every input pin's capacitance times `scale`, the index_1 values times `index_scale`,
    max_capacitance GENEROUS unless `cmax` names the cell."""
    cmax = cmax or {}
    spec = [("t__inv", "!A", ["A"], 2e-15), ("t__nand2", "!(A&B)", ["A", "B"], 3e-15),
            ("t__xnor2", "!(A^B)", ["A", "B"], 5e-15), ("t__big", "!A", ["A"], 11e-15)]
    return [_cell(n, f, ins, c * scale, cmax.get(n, GENEROUS), [x * index_scale for x in INDEX_1])
            for n, f, ins, c in spec]


def _totals(chain: chains.Chain, cells: list[Cell]) -> list[float]:
    """Per stage: the pin capacitance on its output (side loads and the next stage's path pin)."""
    by = {m.name: m for m in cells}
    out = []
    for i, loads in enumerate(chain.loads):
        t = sum(by[ld.cell].pins[ld.pin].capacitance for ld in loads)
        if i + 1 < len(chain.stages):
            t += by[chain.stages[i + 1].cell].pins[chain.stages[i + 1].pin].capacitance
        out.append(t)
    return out


def test_a_seed_draws_the_same_chains_whatever_the_pin_capacitances():
    """Models that differ only in pin capacitances (all x0.9 against all x1.1, every limit held): the
    same chains, index for index, stages, side states, loads and input slew alike."""
    lo, hi = _cells(0.9), _cells(1.1)
    a, left_a = chains.generate(lo, N, SEED)
    b, left_b = chains.generate(hi, N, SEED)
    assert left_a == {} and left_b == {}
    assert [c.index for c in a] == [c.index for c in b] == list(range(N))
    assert [c.key() for c in a] == [c.key() for c in b]
    assert len({c.key() for c in a}) == N          # the seed draws ten different chains, not one ten times


def test_a_seed_draws_the_same_topologies_whatever_the_index_values():
    """index_1 of every table x1.1: the same topologies; the input slew keeps its place in the first
    stage's range (log-uniform), so it moves by the same factor."""
    base, _ = chains.generate(_cells(), N, SEED)
    moved, _ = chains.generate(_cells(index_scale=1.1), N, SEED)
    assert [(c.index, c.stages, c.loads) for c in base] == [(c.index, c.stages, c.loads) for c in moved]
    for c, m in zip(base, moved):
        assert m.slew == pytest.approx(1.1 * c.slew, rel=1e-12)
        assert INDEX_1[1] <= c.slew <= INDEX_1[len(INDEX_1) // 2]


def _one_over() -> tuple[str, int, int, float, list[chains.Chain]]:
    """The stage output with the largest load over the seed's chains, and one chain holding it alone:
    (driver cell, chain index, stage, its load in F, the chains with generous limits)."""
    base, left = chains.generate(_cells(), N, SEED)
    assert left == {}
    cells = _cells()
    per = [(t, c.stages[i].cell, c.index, i) for c in base for i, t in enumerate(_totals(c, cells))]
    t, cell, k, i = max(per)
    same_driver = sorted((x for x in per if x[1] == cell), reverse=True)
    assert same_driver[1][0] < t * (1 - 1e-6)      # only this output of this driver is at that load
    return cell, k, i, t, base


@pytest.mark.parametrize("factor, over", [(1 + 1e-9, False), (1.0, False), (1 - 1e-9, True)],
                         ids=["chains-limit-just-above-the-load-kept", "chains-limit-at-the-load-kept",
                              "chains-limit-just-below-the-load-left-out"])
def test_a_chain_over_a_limit_is_left_out_and_the_others_keep_their_index(factor, over):
    """The driver of the most loaded output gets a max_capacitance just above, at, and just below that
    load: kept, kept, left out by name (its stage, driver, both figures); every other chain is the same
    chain with the same index as with generous limits."""
    cell, k, i, t, base = _one_over()
    got, left = chains.generate(_cells(cmax={cell: t * factor}), N, SEED)
    want = [c for c in base if not (over and c.index == k)]
    assert [c.index for c in got] == [c.index for c in want]
    assert [c.key() for c in got] == [c.key() for c in want]
    if over:
        assert list(left) == [k] and len(left[k]) == 1
        assert left[k][0].startswith(f"stage {i} (u{i} {cell.split('__')[-1]} Y)")
        assert "max_capacitance" in left[k][0]
    else:
        assert left == {}


def test_every_stage_of_a_kept_chain_holds_its_limit():
    """Tight limits (nand2 12 fF, inv 8 fF): some chains are left out; every stage output of a kept one,
    the last included, carries no more than its driver's max_capacitance; kept and left out together
    are the seed's chains 0..n-1, each once."""
    cells = _cells(cmax={"t__nand2": 12e-15, "t__inv": 8e-15})
    kept, left = chains.generate(cells, 20, SEED)
    assert left and kept
    assert sorted([c.index for c in kept] + list(left)) == list(range(20))
    by = {m.name: m for m in cells}
    for c in kept:
        for s, t in zip(c.stages, _totals(c, cells)):
            assert t <= by[s.cell].pins[s.output].max_capacitance


def test_every_chain_over_a_limit_is_an_error():
    """A limit below every pin: no chain to return is an error naming the seed, never an empty list."""
    cells = [dataclasses.replace(m, pins={**m.pins, "Y": dataclasses.replace(m.pins["Y"], max_capacitance=1e-16)})
             for m in _cells()]
    with pytest.raises(chains.ChainError, match=f"seed {SEED}: every one of the 3 chains passes a max_capacitance"):
        chains.generate(cells, 3, SEED)


# --- whole-path runs: a folder per chain ------------------------------------------------------------

def _fake_simulate(seen):
    def simulate(chain, header, netlists, build, workdir, expect=None, tmax=chains.TMAX, linear_loads=None, name=""):
        seen.append((chain.index, workdir))
        return {"rise": {"delay": 1e-11}, "fall": {"delay": 1e-11}, "seconds": 0.0}
    return simulate


def test_run_spice_gives_each_chain_a_folder_of_its_own(monkeypatch, tmp_path):
    """Three workers: every chain runs in workdir/chain<index>, no two chains in one folder."""
    seen = []
    monkeypatch.setattr(chains, "simulate", _fake_simulate(seen))
    drawn, _ = chains.generate(_cells(), 6, SEED)
    got = chains.run_spice(drawn, None, {}, tmp_path, tmp_path / "spice", jobs=3, log=lambda m: None)
    assert sorted(got) == list(range(6))
    assert sorted(seen) == [(k, tmp_path / "spice" / f"chain{k}") for k in range(6)]


def test_run_spice_refuses_a_chain_index_twice(monkeypatch, tmp_path):
    """Two chains of one index would share a folder and a result: an error naming the index, no run."""
    seen = []
    monkeypatch.setattr(chains, "simulate", _fake_simulate(seen))
    drawn, _ = chains.generate(_cells(), 3, SEED)
    with pytest.raises(chains.ChainError, match=r"chains \[1\] appear more than once"):
        chains.run_spice(drawn + [drawn[1]], None, {}, tmp_path, tmp_path / "spice", log=lambda m: None)
    assert seen == []
