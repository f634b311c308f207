"""cells: Liberty function strings, minimal sum of products, and arcs by the Boolean difference.

References: truth tables of small functions written out here, the shipped tt Liberty's own function
strings and timing groups (related_pin, timing_sense) for every combinational single-output cell.
"""
from __future__ import annotations


import pytest

from jaggedpin import kit
from jaggedpin.model import function as cells
from jaggedpin.model.function import FunctionError, eval_function, minimal_sop, same_function, states


def table_of(expr: str, inputs: list[str]) -> dict[int, int]:
    return {cells.state_key(s, inputs): eval_function(expr, s) for s in states(inputs)}


def ones_of(expr: str, inputs: list[str]) -> set[int]:
    return {k for k, v in table_of(expr, inputs).items() if v}


AB = ["A", "B"]
# truth tables over (A, B) in counting order 00, 01, 10, 11, written out
TRUTH = {
    "!A": [1, 1, 0, 0], "A'": [1, 1, 0, 0], "A B": [0, 0, 0, 1], "A*B": [0, 0, 0, 1], "A&B": [0, 0, 0, 1],
    "A+B": [0, 1, 1, 1], "A|B": [0, 1, 1, 1], "A^B": [0, 1, 1, 0], "!(A&B)": [1, 1, 1, 0],
    "(A B)'": [1, 1, 1, 0], "!A+!B": [1, 1, 1, 0], "A' B'": [1, 0, 0, 0], "!(A^B)": [1, 0, 0, 1],
    "(!A&!B) | (A&B)": [1, 0, 0, 1], "A''": [0, 0, 1, 1], "!!B": [0, 1, 0, 1], "1": [1, 1, 1, 1],
    "0": [0, 0, 0, 0], "A & !B": [0, 0, 1, 0],
}


@pytest.mark.parametrize("expr", sorted(TRUTH))
def test_eval_function_syntax(expr):
    got = [eval_function(expr, s) for s in states(AB)]
    assert got == TRUTH[expr], expr


@pytest.mark.parametrize("expr,inputs,ones", [
    # precedence: AND binds tighter than ^ and |; implicit AND by space (tables written out)
    ("A B + C", ["A", "B", "C"], {1, 3, 5, 6, 7}),
    ("A (B + C)", ["A", "B", "C"], {5, 6, 7}),
    ("A + B C", ["A", "B", "C"], {3, 4, 5, 6, 7}),
    ("A^B C", ["A", "B", "C"], {3, 4, 5, 6}),            # A ^ (B&C)
    ("!(A1&A2&B1)", ["A1", "A2", "B1"], set(range(7))),
    ("(A1 A2)' (B1)'", ["A1", "A2", "B1"], {0, 2, 4}),
])
def test_eval_function_precedence(expr, inputs, ones):
    assert ones_of(expr, inputs) == ones


@pytest.mark.parametrize("expr", ["A B)", "A # B", "Z"])
def test_eval_function_errors(expr):
    with pytest.raises(FunctionError):
        eval_function(expr, {"A": 0, "B": 1})


@pytest.mark.parametrize("expr", ["A +", "(A", ""])
def test_eval_function_truncated(expr):
    with pytest.raises(FunctionError):
        eval_function(expr, {"A": 0, "B": 1})


@pytest.mark.parametrize("inputs,expr,n_terms", [
    (["A", "B"], "!(A&B)", 2),                       # nand2 -> !A | !B
    (["A", "B"], "!(A^B)", 2),                       # xnor2
    (["A", "B"], "A^B", 2),
    (["A1", "A2", "B1"], "!((A1&A2) | B1)", 2),      # a21oi -> (!A1&!B1) | (!A2&!B1)
    (["A", "B", "C", "D"], "!(A&B&C&D)", 4),         # nand4
    (["A", "B", "C"], "(A&B) | (A&C) | (B&C)", 3),   # maj3
    (["A", "B", "C"], "A^B^C", 4),                   # xor3
    (["A0", "A1", "S"], "(A0&!S) | (A1&S)", 2),      # mux2 (consensus term A0&A1 is redundant)
    (["A"], "!A", 1),
])
def test_minimal_sop_term_count(inputs, expr, n_terms):
    sop = minimal_sop(inputs, ones_of(expr, inputs))
    assert same_function(inputs, sop, expr), sop
    assert len(sop.split("|")) == n_terms, sop


def test_minimal_sop_nand2_text():
    assert minimal_sop(AB, ones_of("!(A&B)", AB)) == "!A | !B"


def test_minimal_sop_constants():
    assert minimal_sop(AB, set()) == "0"
    assert minimal_sop(AB, {0, 1, 2, 3}) == "1"


def test_same_function_detects_difference():
    assert same_function(AB, "!A | !B", "!(A&B)")
    assert not same_function(AB, "!A | !B", "!(A|B)")


# --- the shipped library ----------------------------------------------------------

def _comb_cells():
    """Shipped tt cells with one output pin that has a function, only combinational timing, <= 6 inputs."""
    out = []
    for name in kit.shipped_cell_names():
        c = kit.shipped_cell(name)
        outs, ins = c.outputs, c.inputs
        if len(outs) != 1 or not c.pins[outs[0]].function or not ins or len(ins) > 6:
            continue
        types = {t.timing_type for _, t in c.timing_groups()}
        if types - {"combinational"}:
            continue
        out.append((name, ins, outs[0], c.pins[outs[0]]))
    return out


@pytest.fixture(scope="module")
def comb():
    cs = _comb_cells()
    assert len(cs) > 250, f"only {len(cs)} combinational cells found in the shipped library"
    return cs


def test_minimal_sop_equals_shipped_function_all_cells(comb):
    """For every combinational single-output cell: truth table of the shipped function ->
    minimal_sop -> logically equal to the shipped function string; and never more terms than a
    bound (2^(n-1), the parity worst case)."""
    bad = []
    for name, ins, out, pin in comb:
        ref = pin.function
        sop = minimal_sop(ins, ones_of(ref, ins))
        if not same_function(ins, sop, ref):
            bad.append((name, ref, sop))
        assert len(sop.split("|")) <= max(1, 2 ** (len(ins) - 1)), (name, sop)
    assert not bad, f"{len(bad)} of {len(comb)} cells differ: {bad[:5]}"


def _arc_set(arcs):
    return {(a.related_pin, a.timing_sense) for a in arcs}


def test_arcs_xnor2():
    """xnor2 Y = !(A^B): A is negative_unate under B=0 and positive_unate under B=1 (and vice versa)."""
    arcs = cells.arcs_from_table(AB, "Y", table_of("!(A^B)", AB))
    by = {(a.related_pin, a.timing_sense): a.side_states for a in arcs}
    assert by == {("A", "negative_unate"): [{"B": 0}], ("A", "positive_unate"): [{"B": 1}],
                  ("B", "negative_unate"): [{"A": 0}], ("B", "positive_unate"): [{"A": 1}]}
    merged = cells.arcs_from_table(AB, "Y", table_of("!(A^B)", AB), split_senses=False)
    assert [(a.related_pin, a.timing_sense, len(a.side_states)) for a in merged] == \
        [("A", "non_unate", 2), ("B", "non_unate", 2)]
    assert merged[0].state_senses == ["positive_unate", "negative_unate"]


def test_arcs_a2111oi():
    """a2111oi Y = !((A1&A2) | B1 | C1 | D1): A1 is sensitised only by A2=1, B1=C1=D1=0 (negative);
    B1 by the 3 side states with A1&A2=0 and C1=D1=0 (from the function)."""
    ins = ["A1", "A2", "B1", "C1", "D1"]
    arcs = cells.arcs_from_table(ins, "Y", table_of("!((A1&A2) | B1 | C1 | D1)", ins))
    assert {a.related_pin: a.timing_sense for a in arcs} == {p: "negative_unate" for p in ins}
    assert len(arcs) == 5
    a1 = next(a for a in arcs if a.related_pin == "A1")
    assert a1.side_states == [{"A2": 1, "B1": 0, "C1": 0, "D1": 0}]
    b1 = next(a for a in arcs if a.related_pin == "B1")
    assert len(b1.side_states) == 3
    assert all(s["C1"] == 0 and s["D1"] == 0 and not (s["A1"] and s["A2"]) for s in b1.side_states)


def test_arcs_and_mux():
    """and2: positive only; mux2 S: positive under A0=0,A1=1 and negative under A0=1,A1=0 (from the functions)."""
    arcs = cells.arcs_from_table(AB, "X", table_of("A&B", AB))
    assert _arc_set(arcs) == {("A", "positive_unate"), ("B", "positive_unate")}
    ins = ["A0", "A1", "S"]
    arcs = cells.arcs_from_table(ins, "X", table_of("(A0&!S) | (A1&S)", ins))
    s = {a.timing_sense: a.side_states for a in arcs if a.related_pin == "S"}
    assert s == {"positive_unate": [{"A0": 0, "A1": 1}], "negative_unate": [{"A0": 1, "A1": 0}]}


def test_output_rises():
    assert cells.output_rises("positive_unate", True) is True
    assert cells.output_rises("negative_unate", True) is False
    assert cells.output_rises("negative_unate", False) is True


def test_arcs_match_shipped_timing_groups(comb):
    """(related_pin, timing_sense) of arcs_from_table(shipped function) equals the shipped timing groups,
    for every shipped single-output combinational cell without non_unate groups."""
    compared, skipped, bad = 0, 0, []
    for name, ins, out, pin in comb:
        shipped = {(t.related_pin, t.timing_sense) for t in pin.timing}
        if any(s == "non_unate" for _, s in shipped):
            skipped += 1
            continue
        compared += 1
        got = _arc_set(cells.arcs_from_table(ins, out, table_of(pin.function, ins)))
        if got != shipped:
            bad.append((name, sorted(got ^ shipped)))
    msg = f"compared {compared}, skipped {skipped} (non_unate); mismatches {len(bad)}: {bad[:5]}"
    print(msg)
    assert not bad and compared > 250, msg
