"""netlist.reduce: merging the nodes that resistors below a threshold join.

Reference: an R+C netlist written here whose merged form each docstring works out (which resistors
go, which name survives, which capacitors sum or vanish, ports never shorted together).
"""
from __future__ import annotations

import os

import pytest

from jaggedpin.netlist.reduce import R_MIN, merge_small_resistors, reduced, text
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


def test_merge_worked_out():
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


def test_reduced_file_beside_the_netlist(tmp_path):
    """reduced() writes <stem>.r5.spice once, the merge of test_merge_worked_out at R_MIN (5 ohm: R3 of
    2 ohm goes, R0 of 5 ohm stays, R2 of 3 ohm goes); it is rewritten when the netlist is newer."""
    net = tmp_path / "c.rc.spice"
    net.write_text(NET)
    assert R_MIN == 5.0
    out = reduced(net)
    assert out.name == "c.rc.r5.spice"
    red = parse(out.read_text())
    assert sorted(r.value for r in red.resistors) == [1, 5, 200]
    assert red.ports == parse(NET).ports
    stamp = out.stat().st_mtime_ns
    assert reduced(net).stat().st_mtime_ns == stamp          # reused
    os.utime(net, ns=(stamp + 10**9, stamp + 10**9))
    assert reduced(net).stat().st_mtime_ns != stamp          # the netlist changed: written again
