"""netlist.reduce: merging the nodes that resistors below a threshold join.

Reference: a hand-written R+C netlist whose merged form is worked out by hand (which resistors
go, which name survives, which capacitors sum or vanish, ports never shorted together).
"""
from __future__ import annotations

import pytest

from jaggedpin.netlist.reduce import merge_small_resistors, text
from jaggedpin.netlist.spicefile import parse

NET = """.subckt c A Y VGND VPWR
X0 Y.t0 A.t0 VGND.t0 VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
R0 A A.n0 5
R1 A.n0 A.t0 200
R2 Y Y.t0 3
R3 VGND VGND.t0 2
R4 A Y 1
C0 A.n0 VGND 1f
C1 A A.n0 2f
C2 A.t0 VGND 0.5f
.ends
"""


def test_merge_by_hand():
    """Below 10 ohm: R0 (A-A.n0), R2 (Y-Y.t0), R3 (VGND-VGND.t0) go, the port names survive; R4 joins
    two ports (A, Y) and stays; C1 (A to A.n0) vanishes, C0 moves to A."""
    sub = parse(NET)
    red, info = merge_small_resistors(sub, 10.0)
    assert info["resistors"] == (5, 2) and info["ohms_removed"] == pytest.approx(10.0)
    assert sorted((r.a, r.b, r.value) for r in red.resistors) == [("A", "A.t0", 200), ("A", "Y", 1)]
    assert sorted((c.a, c.b) for c in red.caps) == [("A", "VGND"), ("A.t0", "VGND")]
    assert red.devices[0].nodes == ["Y", "A.t0", "VGND", "VGND"]
    again = parse(text(red, "reduced"))
    assert [d.line.split()[-3] for d in again.devices] == ["sky130_fd_pr__nfet_01v8"]
    assert again.ports == sub.ports
