"""Helpers two studies share (causes and corners): the kit's same-PMOS arcs, slopes and spreads
(check.kit_consistency, where the findings read them too) and the kit's share of an error.  Not a
study; imports no study."""
from __future__ import annotations

from ..check.kit_consistency import (find_same_pmos_cells, large_load_slopes, single_pmos_pullup_pins,  # noqa: F401
                                     slope, spread_pct)

LIB = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"


def kit_share(ratio_cell: float, ratio_reference: float) -> float:
    """Part of a cell's error (in percent points of the shipped value) that its shipped table
    alone carries: ours/shipped of the cell against ours/shipped of the reference (the median
    of cells with the same pull-up device).  ((r_cell / r_ref) - 1) * 100."""
    return (ratio_cell / ratio_reference - 1.0) * 100.0
