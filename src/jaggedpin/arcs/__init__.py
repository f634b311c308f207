"""Measurement kinds, one module each behind the protocol in base.py.  Adding a kind is a new module
and one line here; characterize.cell runs every kind that applies to a cell, in this order."""
from . import capacitance, clock_to_output, combinational, constraint, pin_capacitance, three_state

KINDS = (combinational.KIND, three_state.KIND, clock_to_output.KIND, constraint.KIND, capacitance.KIND,
         pin_capacitance.KIND)

__all__ = ["KINDS"]
