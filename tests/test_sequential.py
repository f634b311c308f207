"""Flip-flops (issue 21): the behaviour walk and its explanation (characterize.sequential), the kit's
flops refused or built by family, the ff group written and read back, and the clock-to-output
points' data settling time (arcs.clock_to_output.D_BEFORE) shown not to move the figures.

Synthetic traces test `infer`: a D flip-flop, a combinational cell, a flop whose output
also changes without a clock edge (an asynchronous reset), one that stores nothing.  The walk itself
runs on the kit's netlists in ngspice.
"""
from __future__ import annotations

import numpy as np
import pytest

from jaggedpin import kit
from jaggedpin.arcs import clock_to_output as co
from jaggedpin.arcs import constraint
from jaggedpin.characterize import sequential as sq
from jaggedpin.characterize.ports import CharacterizeError, cell_ports
from jaggedpin.characterize.runner import Context, run
from jaggedpin.liberty.read import read_library
from jaggedpin.liberty.write import write_library
from jaggedpin.model import FF, Cell, Pin
from jaggedpin.netlist import netlist_path, plain_netlist
from jaggedpin.netlist.spicefile import parse
from jaggedpin.paths import out_dir
from jaggedpin.report import accuracy

from conftest import make_libs

LIB, CORNER = "sky130_fd_sc_hd", "tt_025C_1v80"
FLOPS = ("dfxtp_1", "dfxtp_2", "dfxtp_4", "dfxbp_1", "dfxbp_2")


# --- the walk and its explanation, on traces ------------------------------------------------------

@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_euler_walk_every_change_once(n):
    """n 2^n steps from all low back to all low; every (state, pin) change exactly once."""
    pins = [f"P{k}" for k in range(n)]
    flips = sq.euler_walk(pins)
    assert len(flips) == n * 2 ** n
    state, seen = {p: 0 for p in pins}, set()
    for p in flips:
        seen.add((tuple(state.values()), p))
        state[p] ^= 1
    assert state == {p: 0 for p in pins}
    assert len(seen) == n * 2 ** n


def trace(inputs, outputs, step_fn, start=None):
    """Steps of the walk for a cell whose outputs after each step are step_fn(state, pin, prev)."""
    state = {p: 0 for p in inputs}
    prev = start or {o: 0 for o in outputs}
    steps = [sq.Step(dict(state), None, dict(prev))]
    for pin in sq.euler_walk(inputs):
        state = {**state, pin: 1 - state[pin]}
        prev = step_fn(state, pin, prev)
        steps.append(sq.Step(dict(state), pin, dict(prev)))
    return steps


def dff(state, pin, prev):
    if pin == "CLK" and state["CLK"] == 1:
        return {"Q": state["D"], "Q_N": 1 - state["D"]}
    return prev


def test_infer_d_flip_flop():
    b = sq.infer("t", ["CLK", "D"], ["Q", "Q_N"], trace(["CLK", "D"], ["Q", "Q_N"], dff, {"Q": 0, "Q_N": 1}))
    assert (b.clock, b.rising, b.ff.clocked_on, b.ff.next_state) == ("CLK", True, "CLK", "D")
    assert b.functions == {"Q": "IQ", "Q_N": "IQ_N"}
    assert [b.next_value("Q_N", {"D": d}) for d in (0, 1)] == [1, 0]


def test_infer_falling_edge_and_inverted_store():
    """A flop clocked on CK's falling edge storing !D: clocked_on "!CK", next_state "!D"."""
    def f(state, pin, prev):
        return {"Q": 1 - state["D"]} if pin == "CK" and state["CK"] == 0 else prev
    b = sq.infer("t", ["D", "CK"], ["Q"], trace(["D", "CK"], ["Q"], f))
    assert (b.clock, b.rising, b.ff.clocked_on, b.ff.next_state) == ("CK", False, "!CK", "!D")


def test_infer_combinational_is_none():
    nand = trace(["A", "B"], ["Y"], lambda s, p, q: {"Y": 1 - (s["A"] & s["B"])}, {"Y": 1})
    assert sq.infer("t", ["A", "B"], ["Y"], nand) is None


def test_infer_refuses_async_reset():
    """Q also falls when RESET_B falls without a clock edge: no single pin and edge explains it."""
    def f(state, pin, prev):
        if state["RESET_B"] == 0:
            return {"Q": 0}
        return dff(state, pin, {"Q": prev["Q"], "Q_N": 0})
    with pytest.raises(CharacterizeError, match="asynchronous"):
        sq.infer("t", ["CLK", "D", "RESET_B"], ["Q"],
                 trace(["CLK", "D", "RESET_B"], ["Q"], lambda s, p, q: {"Q": f(s, p, q)["Q"]}))


def test_infer_refuses_a_constant_store():
    """An output that moves once (from its start) and then takes 1 after every edge stores nothing."""
    def f(state, pin, prev):
        return {"Q": 1} if pin == "CLK" and state["CLK"] == 1 else prev
    with pytest.raises(CharacterizeError):
        sq.infer("t", ["CLK", "D"], ["Q"], trace(["CLK", "D"], ["Q"], f))


def test_same_ff_by_logic():
    """Ours against a shipped group: equal by logic (IQ/IQ_N swapped with next_state inverted is the same
    flop); a falling clock, an inverted store or a clear is a named difference."""
    b = sq.Behaviour(FF(("IQ", "IQ_N"), "CLK", "D"), "CLK", True, {"Q": "IQ"}, ("D",))
    ship = Cell("s", pins={"CLK": Pin("CLK", "input"), "D": Pin("D", "input"), "Q": Pin("Q", "output", "IQN")},
                sequential="ff", ff=FF(("IQ", "IQN"), "CLK", "!D"))
    assert sq.same_ff(["CLK", "D"], b, ship) is None
    ship.ff = FF(("IQ", "IQN"), "!CLK", "!D")
    assert "clocked_on" in sq.same_ff(["CLK", "D"], b, ship)
    ship.ff = FF(("IQ", "IQN"), "CLK", "D")
    assert "Q after an edge" in sq.same_ff(["CLK", "D"], b, ship)
    ship.ff = FF(("IQ", "IQN"), "CLK", "!D", clear="!RESET_B")
    assert "clear" in sq.same_ff(["CLK", "D"], b, ship)


# --- the kit's cells ---------------------------------------------------------------------------

def test_feedback_in_the_kit():
    """Every flop of the built families has a loop; an inverter and a nand have none; xor3_1 has
    one and is combinational (the walk decides, test_walk_kit)."""
    vm = kit.header(LIB, CORNER).voltage_map
    has = {c: sq.feedback(parse(plain_netlist(f"{LIB}__{c}", LIB)).devices, vm) for c in FLOPS + ("inv_1", "nand4_1", "xor3_1")}
    assert has == {**dict.fromkeys(FLOPS, True), "inv_1": False, "nand4_1": False, "xor3_1": True}


@pytest.mark.parametrize("cell", ["dfxtp_1", "dfxbp_1", "xor3_1"])
def test_walk_kit(cell, tmp_path):
    """The walk on the kit's plain netlists: the flops explained as the shipped ff (by logic), xor3_1 as
    combinational."""
    name = f"{LIB}__{cell}"
    nl = tmp_path / f"{name}.spice"
    nl.write_text(plain_netlist(name, LIB))
    header = kit.header(LIB, CORNER)
    cp = cell_ports(name, nl, header)
    b, seconds, _ = sq.behaviour(cp, header, nl, "plain", tmp_path / "work")
    assert seconds > 0
    if cell == "xor3_1":
        assert b is None
        return
    assert sq.same_ff(cp.inputs, b, kit.shipped_cell(name, LIB, CORNER)) is None
    assert b.functions == ({"Q": "IQ", "Q_N": "IQ_N"} if "dfxbp" in cell else {"Q": "IQ"})


def test_refused_by_family():
    """A flop of a family not built yet is refused by name before any simulation; a built one is not."""
    with pytest.raises(CharacterizeError, match="dfrtp"):
        sq.refuse_unbuilt(f"{LIB}__dfrtp_1", kit.shipped_cell(f"{LIB}__dfrtp_1", LIB, CORNER))
    for c in FLOPS:
        sq.refuse_unbuilt(f"{LIB}__{c}", kit.shipped_cell(f"{LIB}__{c}", LIB, CORNER))


def test_ff_group_round_trip(tmp_path):
    """The ff group and `clock` written and read back."""
    header = kit.header(LIB, CORNER)
    c = Cell("x", 1.0, pins={"CLK": Pin("CLK", "input", capacitance=1e-15, clock=True),
                             "D": Pin("D", "input", capacitance=1e-15, clock=False),
                             "Q": Pin("Q", "output", "IQ")}, ff=FF(("IQ", "IQ_N"), "CLK", "D"))
    _, [back] = read_library(write_library([c], header, tmp_path / "x.lib"))
    assert back.ff == FF(("IQ", "IQ_N"), "CLK", "D")
    assert (back.sequential, back.pins["CLK"].clock, back.pins["D"].clock) == ("ff", True, False)


# --- the clock-to-output points: the data's settling time --------------------------------------

def test_d_before_doubled_moves_nothing(tmp_path):
    """dfxtp_1 (rc) at the grid's four corners, both output edges: with the data settled 2 x D_BEFORE
    before the edge, delays move less than 0.1% and transitions less than 0.5% (measured over the
    whole 13x13 grid of the time: 0.04% and 0.10%, reports/sequential.md)."""
    cell = f"{LIB}__dfxtp_1"
    header = kit.header(LIB, CORNER)
    made = make_libs(LIB, CORNER, [cell], ("rc",))
    nl = netlist_path(cell, "rc", made.build, LIB)
    cp = cell_ports(cell, nl, header)
    b, _, _ = sq.behaviour(cp, header, nl, "rc", tmp_path / "walk")
    out = {}
    for factor in (1, 2):
        ctx = Context(cp, header, nl, "rc", tmp_path / f"x{factor}", lambda m: None, LIB, CORNER, {},
                      b.functions, kit.shipped_cell(cell, LIB, CORNER), b)
        specs = co.KIND.plan(ctx).specs
        last_s, last_l = max(s.i_slew for s in specs), max(s.i_load for s in specs)
        specs = [s for s in specs if s.i_slew in (0, last_s) and s.i_load in (0, last_l)]
        for s in specs:
            s.d_before = co.D_BEFORE * factor
        out[factor], _ = run(ctx, co.KIND, specs)
    a, d = out[1], out[2]
    assert len(a) == 8
    assert np.allclose(a.delay, d.delay, rtol=1e-3, atol=0)
    assert np.allclose(a.transition, d.transition, rtol=5e-3, atol=0)


# --- dfxtp_1 of make's sample against the kit's shipped tables ---------------------------------

@pytest.fixture(scope="module")
def flop():
    """dfxtp_1's per-cell results (rc and plain) through the Makefile's `libs` target."""
    return make_libs(LIB, CORNER, ["dfxtp_1"], ("rc", "plain"))


def test_flop_accuracy_against_shipped(flop, gate):
    """Median |error| of the rising_edge tables per output edge against the shipped ones: at most 10%
    for rc, 25% for plain; CLK and D capacitance within 10% (rc); each, or the model is left out of the
    written libraries (GAPS.md lists dfxtp_1 rc rise and plain fall)."""
    points = accuracy.load_points([f"{LIB}__dfxtp_1"], LIB, CORNER, ["rc", "plain"], flop.build)
    gate(accuracy.edge_verdicts(points) + accuracy.pincap_verdicts(points, "rc", median=False))


def test_flop_groups_match_shipped(flop):
    """The ff group read back from our Liberty is the shipped one by logic; the timing groups are the
    shipped ones of the kinds built (related_pin, timing_sense, timing_type: clock-to-Q, setup and
    hold); CLK is the clock."""
    cell = f"{LIB}__dfxtp_1"
    ship = kit.shipped_cell(cell, LIB, CORNER)
    for kind in ("rc", "plain"):
        [m] = read_library(out_dir(flop.build, LIB, CORNER, kind) / f"{cell}.lib")[1]
        b = sq.Behaviour(m.ff, "CLK", True, {o: m.pins[o].function for o in m.outputs}, ("D",))
        assert sq.same_ff(m.inputs, b, ship) is None
        built = set(co.KIND.timing_types) | set(constraint.KIND.timing_types)
        ours = sorted((t.related_pin, t.timing_sense or "", t.timing_type) for _, t in m.timing_groups())
        theirs = sorted((t.related_pin, t.timing_sense or "", t.timing_type) for _, t in ship.timing_groups()
                        if t.timing_type in built)
        assert ours == theirs == [("CLK", "", "hold_rising"), ("CLK", "", "setup_rising"),
                                  ("CLK", "non_unate", "rising_edge")]
        assert (m.pins["CLK"].clock, m.pins["D"].clock) == (True, False)
