"""A cell's logic: its function from its own DC truth table, and the arcs that function implies.

The truth table is measured in ngspice (characterize.logic); here it becomes a Liberty
`function` string (a minimal sum of products) and, by the Boolean difference, the side-input
states that make each input pin sensitive, grouped by timing_sense.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field


from ..errors import JaggedpinError


class FunctionError(JaggedpinError):
    """A function string cannot be read, or names a pin that is not an input."""


# --- truth tables -----------------------------------------------------------------

def states(inputs: list[str]):
    """Every assignment of the inputs, as dicts, in binary counting order (first pin = MSB)."""
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        yield dict(zip(inputs, bits))


def state_key(state: dict, inputs: list[str]) -> int:
    return int("".join(str(state[p]) for p in inputs) or "0", 2)


# --- Liberty function strings --------------------------------------------------------

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_\[\]]*|[()!'&*|+^]|[01])")


def eval_function(expr: str, state: dict) -> int:
    """Evaluate a Liberty function string (! ' & * space | + ^ and parentheses) on a state."""
    tokens = []
    pos = 0
    expr = expr.strip()
    while pos < len(expr):
        m = _TOKEN.match(expr, pos)
        if not m:
            raise FunctionError(f"cannot read function {expr!r} at {expr[pos:]!r}")
        tokens.append(m.group(1))
        pos = m.end()
    it = [0]

    def peek():
        return tokens[it[0]] if it[0] < len(tokens) else None

    def take():
        tok = tokens[it[0]]
        it[0] += 1
        return tok

    def parse_or():
        v = parse_xor()
        while peek() in ("|", "+"):
            take()
            v = v | parse_xor()
        return v

    def parse_xor():
        v = parse_and()
        while peek() == "^":
            take()
            v = v ^ parse_and()
        return v

    def parse_and():
        v = parse_unary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v = v & parse_unary()
        return v

    def parse_unary():
        tok = take()
        if tok == "!":
            v = 1 - parse_unary()
        elif tok == "(":
            v = parse_or()
            if take() != ")":
                raise FunctionError(f"unbalanced parentheses in {expr!r}")
        elif tok in ("0", "1"):
            v = int(tok)
        else:
            if tok not in state:
                raise FunctionError(f"function {expr!r} names {tok!r}, not an input pin ({sorted(state)})")
            v = int(state[tok])
        while peek() == "'":
            take()
            v = 1 - v
        return v

    try:
        value = parse_or()
    except IndexError:
        raise FunctionError(f"cannot read function {expr!r}: it ends too early") from None
    if peek() is not None:
        raise FunctionError(f"cannot read function {expr!r}: trailing {tokens[it[0]:]}")
    return value


def minimal_sop(inputs: list[str], ones: set[int], dont_care: set[int] | None = None) -> str:
    """A minimal sum of products (Quine-McCluskey, then a small exact cover) in Liberty syntax.
    dont_care: states whose value does not matter (a tri-state output's Z states)."""
    n = len(inputs)
    dont_care = set(dont_care or ()) - set(ones)
    if not ones:
        return "0"
    if len(ones) + len(dont_care) == 1 << n:
        return "1"
    # implicants as (value, mask): mask bits set = don't care
    groups = {(m, 0) for m in set(ones) | dont_care}
    primes = set()
    while groups:
        merged, used = set(), set()
        glist = sorted(groups)
        for (a, ma), (b, mb) in itertools.combinations(glist, 2):
            if ma == mb and bin(a ^ b).count("1") == 1:
                merged.add((a & b, ma | (a ^ b)))
                used.update({(a, ma), (b, mb)})
        primes |= groups - used
        groups = merged

    def covers(p, m):
        return (m & ~p[1]) == (p[0] & ~p[1])

    primes = sorted(primes, key=lambda p: (bin(p[1]).count("1") * -1, p))
    best = None
    for k in range(1, len(primes) + 1):
        for combo in itertools.combinations(primes, k):
            if all(any(covers(p, m) for p in combo) for m in ones):
                best = combo
                break
        if best:
            break

    def term(p):
        lits = []
        for i, pin in enumerate(inputs):
            bit = 1 << (n - 1 - i)
            if p[1] & bit:
                continue
            lits.append(pin if p[0] & bit else f"!{pin}")
        return "&".join(lits)

    terms = sorted(term(p) for p in best)
    return " | ".join(f"({t})" if len(terms) > 1 and "&" in t else t for t in terms)


def same_function(inputs: list[str], expr_a: str, expr_b: str) -> bool:
    """Logical equality of two function strings, by truth table (not by text)."""
    return all(eval_function(expr_a, s) == eval_function(expr_b, s) for s in states(inputs))


# --- arcs -------------------------------------------------------------------------

@dataclass
class Arc:
    """One Liberty timing group: output pin, related_pin, timing_sense and the side states
    (assignments of the other inputs) that sensitise it."""
    pin: str
    related_pin: str
    timing_sense: str
    side_states: list[dict] = field(default_factory=list)
    state_senses: list[str] = field(default_factory=list)   # sense under each side state
    when: str | None = None      # Liberty `when` of a state-dependent group (one side state), else None

    def __post_init__(self):
        if not self.state_senses:
            self.state_senses = [self.timing_sense] * len(self.side_states)

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_sense}" + (f" when {self.when}" if self.when else "")


def when_expr(side: dict, inputs: list[str]) -> str:
    """A side state as a Liberty `when` condition, inputs in port order: {A1: 1, A2: 0} -> (A1&!A2)."""
    return "(" + "&".join(p if side[p] else f"!{p}" for p in inputs if p in side) + ")"


def sdf_cond(side: dict, inputs: list[str]) -> str:
    """A side state as an SDF condition, inputs in port order: {A1: 1, A2: 0} -> A1==1'b1&&A2==1'b0."""
    return "&&".join(f"{p}==1'b{side[p]}" for p in inputs if p in side)


Z = 2   # a truth-table value: the output is high-impedance in that state


def arcs_from_table(inputs: list[str], output: str, table: dict[int, int],
                    split_senses: bool = True) -> list[Arc]:
    """Arcs from a truth table (state_key -> output bit) by the Boolean difference.

    For each related_pin, the side states where toggling it toggles the output; those where the
    output follows the input are positive_unate, the others negative_unate.  With split_senses a
    pin with both kinds gives two groups (as the shipped xnor2 does); otherwise one non_unate group.
    """
    arcs = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        pos, neg = [], []
        for side in states(others):
            lo = table[state_key({**side, pin: 0}, inputs)]
            hi = table[state_key({**side, pin: 1}, inputs)]
            if lo == hi or Z in (lo, hi):   # to or from Z: a three_state arc, not a combinational one
                continue
            (pos if hi > lo else neg).append(side)
        if pos and neg and not split_senses:
            arcs.append(Arc(output, pin, "non_unate", pos + neg,
                            ["positive_unate"] * len(pos) + ["negative_unate"] * len(neg)))
            continue
        if neg:
            arcs.append(Arc(output, pin, "negative_unate", neg))
        if pos:
            arcs.append(Arc(output, pin, "positive_unate", pos))
    return arcs


def output_rises(sense: str, input_rising: bool) -> bool:
    """Whether the output rises for an input edge, under a side state of the given sense."""
    return input_rising if sense == "positive_unate" else not input_rising


# --- a flip-flop's ff group (model.FF) -----------------------------------------------------------

_PIN_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_\[\]]*")


def ff_clock(clocked_on: str, pins) -> str:
    """The one pin (of `pins`) an ff group's clocked_on names ("CLK", "!CLK_N" ...)."""
    named = [p for p in dict.fromkeys(_PIN_NAME.findall(clocked_on)) if p in pins]
    if len(named) != 1:
        raise FunctionError(f"clocked_on {clocked_on!r} names {len(named)} pins, not one")
    return named[0]


def after_edge(ff, function: str, state: dict) -> int:
    """An output's level after an acting clock edge with the inputs at `state`: the ff group's
    next_state, then the output's function of its state variables (IQ, IQ_N)."""
    iq = eval_function(ff.next_state, state)
    return eval_function(function, {**state, ff.variables[0]: iq, ff.variables[1]: 1 - iq})


def toggle_pair(level, data_pins: list[str]) -> tuple[dict, dict] | None:
    """Data states (lo, hi) after which level(state) is 0 and 1: the pair differing in the fewest
    pins, first in counting order; None when every state gives one level."""
    all_states = list(states(data_pins))
    lo = [s for s in all_states if level(s) == 0]
    hi = [s for s in all_states if level(s) == 1]
    if not lo or not hi:
        return None
    return min(((a, b) for a in lo for b in hi), key=lambda p: sum(p[0][k] != p[1][k] for k in p[0]))
