"""Measurement kinds, one module each behind the protocol in base.py.  Adding a kind is a new module
and one line here; characterize.cell runs every kind that applies to a cell, in this order
(pin_capacitance first: a tri-state output's own Z capacitance sets the load every table point of
that output attaches, arcs.combinational.external_load)."""
from . import capacitance, clock_to_output, combinational, constraint, pin_capacitance, three_state

KINDS = (pin_capacitance.KIND, combinational.KIND, three_state.KIND, clock_to_output.KIND, constraint.KIND,
         capacitance.KIND)

__all__ = ["KINDS"]
